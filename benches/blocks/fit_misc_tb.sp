* ---- fit_misc_tb.sp  operating points for the model fit ------------------------------------
.include build/kit/tt_27C_1v80.spice
.include build/netlists/bias.spice
.include build/netlists/cp.spice
.include build/netlists/vcset.spice
.include build/netlists/cp_mim.spice
.include build/netlists/ssc.spice
.param br0=0 br1=0 code=512
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vr0 r0 0 {br0*vdd}
vr1 r1 0 {br1*vdd}
* copy U: up held on, vc forced at 0.85 V; the pump current is I(vvu) (into the source's + node);
* the bias cell's pump DAC takes the trim's t9..t5, so the pump current is read at every code
xbu en icpu isscu ibu t5 t6 t7 t8 t9 vdd 0 bias
xcu vdd 0 0 vdd vcu icpu r0 r1 en vdd 0 cp
vvu vcu 0 0.85
* the sensing circuit's diode stand-in for the bias cell's issc output (2.84 uA into about 0.97 V)
xlu isscu isscu 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
* copy D: dn held on
xbd en icpd isscd ibd t5 t6 t7 t8 t9 vdd 0 bias
xcd 0 vdd vdd 0 vcd icpd r0 r1 en vdd 0 cp
vvd vcd 0 0.85
xld isscd isscd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
* the sensing circuit in its charging state (ck4 high, ck2 low), x held at 0.85 V: I(vxh) is Issc
vt0 t0 0 {vdd*bit(code,0)}
vt1 t1 0 {vdd*bit(code,1)}
vt2 t2 0 {vdd*bit(code,2)}
vt3 t3 0 {vdd*bit(code,3)}
vt4 t4 0 {vdd*bit(code,4)}
vt5 t5 0 {vdd*bit(code,5)}
vt6 t6 0 {vdd*bit(code,6)}
vt7 t7 0 {vdd*bit(code,7)}
vt8 t8 0 {vdd*bit(code,8)}
vt9 t9 0 {vdd*bit(code,9)}
xbs en icps isss ibs t5 t6 t7 t8 t9 vdd 0 bias
xls icps icps 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
vibs isss isssd 0
xss vdd 0 vcss isssd r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 en 0 vdd 0 ssc
vvcs vcss 0 0.85
rxh xss.x xh 1e-3
vxh xh 0 0.85
* vcset parking vc on Cp (set high): at DC vc is the divider's tap through the switch
xvs vcs vdd vdd 0 vcset
xcs vcs 0 cp_mim
* Cp alone: 1 uA for 10 ns from 5 ns gives C = 10 fC / dV
xcm cm 0 cp_mim
rcm cm 0 1e12
icm 0 cm pulse(0 1u 5n 1p 1p 10n 100n)
.control
set num_threads=1
set nfail = 0
foreach nr 24 28 32
  if $nr eq 24
    alterparam br0=0
    alterparam br1=0
  end
  if $nr eq 28
    alterparam br0=1
    alterparam br1=0
  end
  if $nr eq 32
    alterparam br0=0
    alterparam br1=1
  end
  foreach cd 0 512 1023
    alterparam code=$cd
    reset
    op
    let iss = i(vxh)
    if iss gt 1e-6
      echo "issc_{$nr}_$cd = $&iss"
    else
      echo "fit_misc_tb: ERROR no sensing current at N = $nr, code $cd"
      set nfail = 1
    end
    let iu = i(vvu)
    if $cd ne 512
      if iu gt 1e-7
        echo "icp_{$nr}_$cd = $&iu"
      else
        echo "fit_misc_tb: ERROR the pump carries no current at N = $nr, code $cd"
        set nfail = 1
      end
    end
    if $cd eq 512
      let iu = i(vvu)
      let id = -i(vvd)
      if (iu gt 1e-6) and (id gt 1e-6)
        echo "icp_$nr = $&iu"
        if $nr eq 32
          let ib = i(vibs)
          echo "issc_bias_a = $&ib"
          let mm = (id - iu)/iu
          let vs = v(vcs)
          echo "idn_32 = $&id"
          echo "icp_mismatch = $&mm"
          echo "vset_v = $&vs"
        end
      else
        echo "fit_misc_tb: ERROR the pump carries no current at N = $nr"
        set nfail = 1
      end
    end
    destroy all
  end
end
tran 10p 20n 0 20p
let ca = -1
let cb = -1
meas tran ca find v(cm) at=4n
meas tran cb find v(cm) at=16n
if (cb - ca) gt 1e-3
  let cpf = 1e-14/(cb - ca)
  echo "cp_f = $&cpf"
else
  echo "fit_misc_tb: ERROR Cp charge step not measured"
  set nfail = 1
end
if $nfail eq 1
  echo "fit_misc_tb: FAILED"
  quit 1
end
.endc
.end

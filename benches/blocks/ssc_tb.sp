* ssc_tb: sensing-circuit block bench (ck4 and ck2 from div4_tspc, ideal 2.84 uA into issc, vc on 2 pF or forced)
* Run from the project's root: ngspice -b benches/blocks/ssc_tb.sp (tt), or at any corner through
*   model/spicerun.py (SIGNOFF_CORNER=ss_125C_1v71 ...), which swaps the kit header and the netlists.
* Cost, one thread: see doc/blocks/ssc.md (about 10-20 min per corner; the 1024 operating points of the
*   monotonicity sweep are about a third, the forced-vc transients most of the rest).
* Clocks (F5): a pulse at fosc -> two kit inverters (sky130_fd_sc_hd__inv_2, inv_4 sizes) -> ck (15 fF of the
*   ring's clock wire, 4 fF of the output buffer's gate) -> div4_tspc -> ck4, ck2 -> ssc; div678 and
*   div4_mon load ck4 with their input gates (3.1 fF each, as their benches measure). The divider is
*   released at 1.05/fosc; its first ck4 rising edge comes about 3.5 oscillator periods after t = 0.
*   In the DC cases (dcmode = 1) the ssc's ck4 and ck2 pins are switched to static levels (ck4 high).
* Prints name = number lines:
*   DC (ck4 held high, x held at 0.85 V by the bench): issc_ua per ratio at codes 0/512/1023, every one
*     of the 1024 codes at N = 32 for monotonicity (dnl_min_lsb, dnl_max_lsb, monotonic);
*     .noise of Issc at N = 32, code 512: floor at 1 MHz and the flicker corner;
*   vc forced at a guess -+ 0.1 V: the mean current into vc over whole ck4 periods gives V_eq (zero
*     crossing) and G (slope) per ratio at codes 0/512/1023, the LSB near mid code (513 - 512, dsm);
*     a second run at V_eq -+ 0.1 V prints the net currents there;
*   Phi gaps (50 % crossings of the switch gate drives) and the charge window at 1 GHz;
*   vc on Cp = 2 pF at N = 32 from 0.6 V and from 1.1 V (120 ns): V_eq from the settling (Aitken
*     extrapolation of the vc samples at whole ck4 periods) and G from its rate;
*   en = 0 and set = 1: vc on Cp from 0.6 V must not move, Phi1 must stay shut.
* A failed meas leaves its vector undefined (each run is a new plot): it prints "name = " with no value;
* the forced-vc runs check their ck4 edges and stop the deck (exit 1) when the divider did not run.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ssc.spice
.include build/netlists/div4_tspc.spice

.param fosc=1e9 code=512 dsmv=0 r0v=0 r1v=1 env=1 setv=0
.param dcmode=0 vcf=0.85 vcstep=0 tstep={16/fosc} rvc=1e-3 vc0=0.6
.param rxh={dcmode > 0.5 ? 1e-3 : 1e15}
.param rdiv={dcmode > 0.5 ? 1e15 : 1e-3} rdc={dcmode > 0.5 ? 1e-3 : 1e15}
* Cx as drawn in xschem/ssc.sch: cap_mim_m3_1 W = L = 4.24 um (keep equal to the schematic)
.param cxval={sw_cap_mim_ca*(4.24+sw_cap_mim_dw*1e6)**2}
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

vdd vdd 0 {vdd}
* the sensing circuit's own supply (its current apart from the divider's)
vdds vdds 0 {vdd}
iref vdd issc dc 2.84u ac 1
* kit inverter from kit fets
.subckt kinv a y vdd vss wn=1.3 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends
vsrc ck0 0 pulse(0 {vdd} {0.5/fosc} 60p 60p {0.5/fosc-60p} {1/fosc})
xi1 ck0 ckm vdd 0 kinv wn=1.3 wp=2
xi2 ckm ck vdd 0 kinv wn=2.6 wp=4
cw_ck ck 0 15f
c_outbuf ck 0 4f
vrst rstb 0 pwl(0 0 {1.05/fosc} 0 {1.05/fosc+50p} {vdd})
xdiv4 ck rstb ck4d ck2d vdd 0 div4_tspc
c_divn ck4d 0 3.1f
c_divm ck4d 0 3.1f
* the ssc's clock pins: the divider's outputs, or (DC cases) static levels, ck4 high and ck2 low
rck4 ck4d ck4 {rdiv}
rck2 ck2d ck2 {rdiv}
rck4s ck4s ck4 {rdc}
rck2s ck2s ck2 {rdc}
vck4s ck4s 0 {vdd}
vck2s ck2s 0 0
vr0 r0 0 {vdd*r0v}
vr1 r1 0 {vdd*r1v}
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
vdsm dsm 0 {vdd*dsmv}
ven en 0 {vdd*env}
vset set 0 {vdd*setv}
* vc: forced (rvc = 1 mOhm: a switch that stays closed to vvc, a step of vcstep at tstep) or free on
* Cp (rvc = 1e15: the switch holds vc at vc0 through the operating point and opens at 1/fosc). No
* .ic: an .ic on vc beside the forcing source upset the transient's first operating point at ss (a
* state where the source gave a quarter of Issc, held for the whole run), while a plain operating
* point of the same circuit is right.
cp vc 0 2p
srel vc vcf rel 0 swrel
.model swrel sw vt=0.5 vh=0.1 ron=1e-3 roff=1e15
vrel rel 0 pwl(0 1 {1/fosc} 1 {1/fosc+10p} {rvc < 1 ? 1 : 0})
vvc vcf 0 pwl(0 {rvc < 1 ? vcf : vc0} {tstep} {rvc < 1 ? vcf : vc0} {tstep+50p} {rvc < 1 ? vcf+vcstep : vc0})
* DC mode only: x held at 0.85 V to read Issc (1e15 Ohm otherwise)
rxh x1.x xh {rxh}
vxh xh 0 0.85
* Cx of this corner (fF), for f4*Cx
vcx cxm 0 {cxval*1e15}
* Issc noise as a voltage (1 V per A of the current into the held x), for .noise in DC mode
hm nout 0 vxh 1

x1 ck4 ck2 vc issc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en set vdds 0 ssc
* Starting guesses for the degeneration nodes of the PMOS mirror: the kit's poly resistor model has
* voltage coefficients, and from a poor guess the transient's first solution at ss landed
* once with the fixed half's source node (sph) at -6.5 kV, a spurious solution with a quarter of
* Issc; each forced run checks sph.
.nodeset v(x1.spd)={vdd-0.1} v(x1.sph)={vdd-0.1} v(x1.spc0)={vdd-0.1} v(x1.spc1)={vdd-0.1}
+ v(x1.spc2)={vdd-0.1} v(x1.spc3)={vdd-0.1} v(x1.spc4)={vdd-0.1} v(x1.spfa)={vdd-0.1}
+ v(x1.spfb)={vdd-0.1} v(x1.spcb)={vdd-0.35}

.options reltol=1e-4 abstol=1e-13 chgtol=1e-17

.control
set num_threads=1
echo "ssc_tb: bench started"
* results kept in the const plot across runs
setplot const
let cx_ff = 0
let vddv = 0
let tmp = 0
let veq_mid = 0
let veq_c0 = 0
let veq_c1023 = 0
let veq_c513 = 0
let veq_dsm = 0
let gf_mid = 0
let vlo2 = 0

* ================= DC: Issc per ratio and code; all 1024 codes at N = 32 =================
alterparam dcmode=1
reset
op
let const.cx_ff = v(cxm)
let const.vddv = v(vdd)
let vin = v(issc)
echo "cx_ff = $&const.cx_ff"
echo "issc_port_v = $&vin"
destroy $curplot
setplot const
let nn = 0
while nn lt 3
  let r0x = 0
  let r1x = 0
  set ntag = 24
  if nn = 1
    let r0x = 1
    set ntag = 28
  end
  if nn = 2
    let r1x = 1
    set ntag = 32
  end
  let vr0v = r0x*vddv
  let vr1v = r1x*vddv
  alter vr0 dc = $&vr0v
  alter vr1 dc = $&vr1v
  foreach cd 0 512 1023
    let c = $cd
    let k = 0
    let rem = c
    while k lt 10
      let bb = rem - 2*floor(rem/2)
      let rem = floor(rem/2)
      let vb = bb*vddv
      alter vt$&k dc = $&vb
      let k = k + 1
    end
    op
    let const.tmp = i(vxh)*1e6
    destroy $curplot
    setplot const
    echo "issc_ua_n{$ntag}_code{$cd} = $&tmp"
  end
  let nn = nn + 1
end
* all 1024 codes at N = 32 (ratio switches left at r1 = 1)
let acc = vector(1024)
let c = 0
while c lt 1024
  let k = 0
  let rem = c
  while k lt 10
    let bb = rem - 2*floor(rem/2)
    let rem = floor(rem/2)
    let vb = bb*vddv
    alter vt$&k dc = $&vb
    let k = k + 1
  end
  op
  let const.acc[const.c] = i(vxh)
  destroy $curplot
  setplot const
  let c = c + 1
end
let lsb = (acc[1023] - acc[0])/1023
let dd = acc[1,1023] - acc[0,1022]
let dnl = dd/lsb - 1
let dnlmin = vecmin(dnl)
let dnlmax = vecmax(dnl)
let mono = 0
if vecmin(dd) gt 0
  let mono = 1
end
let lsb_na = lsb*1e9
echo "issc_lsb_na_n32 = $&lsb_na"
echo "dnl_min_lsb = $&dnlmin"
echo "dnl_max_lsb = $&dnlmax"
echo "monotonic = $&mono"

* ---- Issc noise at N = 32, mid code (DC mode): white floor at 1 MHz and the flicker corner ----
* corner: lowest frequency where the density still exceeds sqrt(2) x the 1 MHz floor, interpolated
alter vr0 dc = 0
alter vr1 dc = $&vddv
let k = 0
while k lt 9
  alter vt$&k dc = 0
  let k = k + 1
end
alter vt9 dc = $&vddv
noise v(nout) iref dec 10 1k 10meg
setplot noise1
let sp = onoise_spectrum
let fr = frequency
let wf = sp[30]
let wpa = wf*1e12
let fc = 0
let i = 0
while i lt 30
  if sp[i] gt 1.41421*wf
    if sp[i+1] le 1.41421*wf
      let fc = fr[i]*exp(ln(fr[i+1]/fr[i])*ln(sp[i]/(1.41421*wf))/ln(sp[i]/sp[i+1]))
    end
  end
  let i = i + 1
end
let fck = fc/1e3
let n10k = sp[10]*1e12
echo "issc_noise_white_pa = $&wpa"
echo "issc_noise_10khz_pa = $&n10k"
echo "issc_flicker_corner_khz = $&fck"
setplot const

* ================= forced vc: V_eq and G from the mean current into vc =================
* vc = vg - 0.1 V until the 4th ck4 rising edge of the divider, then vg + 0.1 V (the step falls in the
* 4th charge phase, checked); the mean current into vc over ck4 periods 2..3 and 6..7 (between ck4
* rising edges) gives i_lo, i_hi; V_eq is the zero crossing, G = (i_lo - i_hi)/0.2 V.
alterparam dcmode=0
alterparam rvc=1e-3
alterparam vcstep=0.2
let nn = 0
while nn lt 3
  if nn = 0
    set ntag = 24
    alterparam r0v=0
    alterparam r1v=0
    set runs = ( 1 2 3 )
  end
  if nn = 1
    set ntag = 28
    alterparam r0v=1
    alterparam r1v=0
    set runs = ( 1 2 3 )
  end
  if nn = 2
    set ntag = 32
    alterparam r0v=0
    alterparam r1v=1
    set runs = ( 1 2 3 4 5 )
  end
  let fo = 31.25e6*$ntag
  let t4 = 4/fo
  let tst = 16/fo
  let tstop = 32/fo + 0.5e-9
  let tmax = 0.02/fo
  let f4cx = fo/4*cx_ff*1e-15*1e6
  alterparam fosc=$&fo
  alterparam tstep=$&tst
  foreach run $runs
    alterparam dsmv=0
    if $run = 1
      set rname = mid
      alterparam code=512
      alterparam vcf=0.75
    end
    if $run = 2
      set rname = c0
      alterparam code=0
      alterparam vcf=0.33
    end
    if $run = 3
      set rname = c1023
      alterparam code=1023
      alterparam vcf=1.17
    end
    if $run = 4
      set rname = c513
      alterparam code=513
      alterparam vcf=0.75
    end
    if $run = 5
      set rname = dsm
      alterparam code=512
      alterparam dsmv=1
      alterparam vcf=0.75
    end
    reset
    tran 10p $&tstop 0 $&tmax
    let vh = const.vddv/2
    let w1 = -1
    let w2 = -1
    let w3 = -1
    let w4 = -1
    let w5 = -1
    meas tran w1 when v(ck4)=$&vh rise=2
    meas tran w2 when v(ck4)=$&vh rise=4
    meas tran w5 when v(ck4)=$&vh rise=5
    meas tran w3 when v(ck4)=$&vh rise=6
    meas tran w4 when v(ck4)=$&vh rise=8
    if w4 le 0
      echo "ERROR: ssc_tb: the divider's ck4 did not rise 8 times"
      quit 1
    end
    if tst le w2
      echo "ERROR: ssc_tb: the vc step came before the 4th ck4 rising edge"
      quit 1
    end
    if tst ge w2 + 1.5/fo
      echo "ERROR: ssc_tb: the vc step fell outside the 4th charge phase"
      quit 1
    end
    let tdg = w2 - 0.3/fo
    let sphv = -1e9
    meas tran sphv find v(x1.sph) at=$&w1
    if sphv lt 0.5
      echo "ERROR: ssc_tb: the mirror's source node sph at $&sphv V: a spurious solution"
      quit 1
    end
    meas tran ilo avg i(vvc) from=$&w1 to=$&w2
    meas tran ihi avg i(vvc) from=$&w3 to=$&w4
    meas tran vlo avg v(vc) from=$&w1 to=$&w2
    meas tran vhi avg v(vc) from=$&w3 to=$&w4
    let gg = (ilo - ihi)/(vhi - vlo)
    let veq = vlo + ilo/gg
    let gus = gg*1e6
    let ilo_ua = ilo*1e6
    let ihi_ua = ihi*1e6
    echo "veq_n{$ntag}_{$rname} = $&veq"
    if $run = 1
      let const.veq_mid = veq
      let const.gf_mid = gg
      echo "g_us_n{$ntag} = $&gus"
      echo "f4cx_us_n{$ntag} = $&f4cx"
      let csh = gg/(fo/4)*1e15
      echo "csh_ff_n{$ntag} = $&csh"
      let const.vlo2 = veq - 0.1
      setplot const
      alterparam vcf=$&vlo2
      reset
      tran 10p $&tstop 0 $&tmax
      let vh = const.vddv/2
      let w1 = -1
      let w2 = -1
      let w3 = -1
      let w4 = -1
      let w5 = -1
      meas tran w1 when v(ck4)=$&vh rise=2
      meas tran w2 when v(ck4)=$&vh rise=4
      meas tran w5 when v(ck4)=$&vh rise=5
      meas tran w3 when v(ck4)=$&vh rise=6
      meas tran w4 when v(ck4)=$&vh rise=8
      if w4 le 0
        echo "ERROR: ssc_tb: the divider's ck4 did not rise 8 times"
        quit 1
      end
      if tst le w2
        echo "ERROR: ssc_tb: the vc step came before the 4th ck4 rising edge"
        quit 1
      end
      if tst ge w2 + 1.5/fo
        echo "ERROR: ssc_tb: the vc step fell outside the 4th charge phase"
        quit 1
      end
      let tdg = w2 - 0.3/fo
      let sphv = -1e9
      meas tran sphv find v(x1.sph) at=$&w1
      if sphv lt 0.5
        echo "ERROR: ssc_tb: the mirror's source node sph at $&sphv V: a spurious solution"
        quit 1
      end
      meas tran ilo2 avg i(vvc) from=$&w1 to=$&w2
      meas tran ihi2 avg i(vvc) from=$&w3 to=$&w4
      let ilo_ua = ilo2*1e6
      let ihi_ua = ihi2*1e6
      echo "i_ua_n{$ntag}_at_veq_minus_0p1 = $&ilo_ua"
      echo "i_ua_n{$ntag}_at_veq_plus_0p1 = $&ihi_ua"
    end
    if $run = 4
      let const.veq_c513 = veq
    end
    if $run = 5
      let const.veq_dsm = veq
    end
    if $ntag = 32
      if $run = 1
* Phi gaps (50 % crossings of the switch gate drives: chgb for the charge gate, p1/p1b, p2), 4th ck4 period
* (each edge after the charge gate opens, so a failed edge leaves its figure undefined)
        meas tran e0 when v(x1.chgb)=$&vh fall=1 td=$&tdg
        let te0 = e0
        meas tran e1 when v(x1.chgb)=$&vh rise=1 td=$&te0
        meas tran e2 when v(x1.p1)=$&vh rise=1 td=$&te0
        meas tran e3 when v(x1.p1b)=$&vh fall=1 td=$&te0
        meas tran e4 when v(x1.p1)=$&vh fall=1 td=$&te0
        meas tran e5 when v(x1.p1b)=$&vh rise=1 td=$&te0
        meas tran e6 when v(x1.p2)=$&vh rise=1 td=$&te0
        meas tran e7 when v(x1.p2)=$&vh fall=1 td=$&te0
        let te7 = e7
        meas tran e8 when v(x1.chgb)=$&vh fall=1 td=$&te7
        let g1 = 1e12*(e2 - e1)
        if e3 - e1 lt e2 - e1
          let g1 = 1e12*(e3 - e1)
        end
        let g2 = 1e12*(e6 - e4)
        if e6 - e5 lt e6 - e4
          let g2 = 1e12*(e6 - e5)
        end
        let g3 = 1e12*(e8 - e7)
        let tch = e1 - e0
        let tp1 = e4 - e2
        let tp2 = e7 - e6
        meas tran iddavg avg i(vdds) from=$&w1 to=$&w2
        let idd = -iddavg*1e6
        echo "idd_ua_n32_mid = $&idd"
        let tchp = tch*1e12
        let tp1p = tp1*1e12
        let tp2p = tp2*1e12
        echo "gap_charge_phi1_ps = $&g1"
        echo "gap_phi1_phi2_ps = $&g2"
        echo "gap_phi2_charge_ps = $&g3"
        echo "t_charge_ps = $&tchp"
        echo "t_phi1_ps = $&tp1p"
        echo "t_phi2_ps = $&tp2p"
      end
    end
    setplot const
  end
  if $ntag = 32
    let lsb = (veq_c513 - veq_mid)*1e3
    let lsbd = (veq_dsm - veq_mid)*1e3
    echo "lsb_mv_n32 = $&lsb"
    echo "lsb_dsm_mv_n32 = $&lsbd"
  end
  let nn = nn + 1
end

* ================= vc on Cp = 2 pF at N = 32: settling from 0.6 V and from 1.1 V =================
* (the per-ratio V_eq comes from the forced-vc runs above; selectors 1 and 2 run N = 24 and 28 too)
* vc sampled at whole ck4 periods n1, n1+M, n1+2M; V_eq by Aitken extrapolation; per-period
* factor a = (d2/d1)^(1/M) gives G = f4 Cp (1 - a).
alterparam rvc=1e15
alterparam vcstep=0
alterparam code=512
alterparam dsmv=0
foreach st 3 4
  if $st = 1
    set ntag = 24
    set sname = n24_from0p6
    alterparam r0v=0
    alterparam r1v=0
    alterparam vc0=0.6
  end
  if $st = 2
    set ntag = 28
    set sname = n28_from0p6
    alterparam r0v=1
    alterparam r1v=0
    alterparam vc0=0.6
  end
  if $st = 3
    set ntag = 32
    set sname = n32_from0p6
    alterparam r0v=0
    alterparam r1v=1
    alterparam vc0=0.6
  end
  if $st = 4
    set ntag = 32
    set sname = n32_from1p1
    alterparam r0v=0
    alterparam r1v=1
    alterparam vc0=1.1
  end
  let fo = 31.25e6*$ntag
  let t4 = 4/fo
  let ncyc = floor(120e-9/t4)
  let mm = floor((ncyc - 2)/2)
  let n1 = ncyc - 2*mm
  let s1 = n1*t4
  let s2 = (n1 + mm)*t4
  let s3 = ncyc*t4
  let tstop = s3 + 0.1e-9
  let tmax = 0.02/fo
  alterparam fosc=$&fo
  reset
  tran 10p $&tstop 0 $&tmax
  meas tran v1 find v(vc) at=$&s1
  meas tran v2 find v(vc) at=$&s2
  meas tran v3 find v(vc) at=$&s3
  let d1 = v2 - v1
  let d2 = v3 - v2
  let vinf = v3 - d2*d2/(d2 - d1)
  let aa = (d2/d1)^(1/mm)
  let gs = fo/4*2e-12*(1 - aa)*1e6
  let v3r = v3
  echo "veq_settle_{$sname} = $&vinf"
  echo "vc_end_{$sname} = $&v3r"
  echo "g_us_settle_{$sname} = $&gs"
  setplot const
end

* ================= en = 0, set = 1: Phi1 stays open, vc on Cp from 0.6 V must not move =================
alterparam fosc=1e9
alterparam r0v=0
alterparam r1v=1
alterparam vc0=0.6
foreach cs 1 2
  if $cs = 1
    set cname = en0
    alterparam env=0
    alterparam setv=0
  end
  if $cs = 2
    set cname = set1
    alterparam env=1
    alterparam setv=1
  end
  reset
  tran 10p 40n 0 20p
  meas tran vend find v(vc) at=39.9n
  meas tran p1max max v(x1.p1) from=1n to=40n
  let dv = abs(vend - 0.6)*1e3
  echo "dvc_mv_{$cname} = $&dv"
  echo "phi1_max_v_{$cname} = $&p1max"
  setplot const
end
echo "ssc_tb: done"
.endc
.end

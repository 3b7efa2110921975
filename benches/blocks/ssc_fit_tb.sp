* ssc_fit_tb: V_eq and G of the sensing circuit for the model's fit, on the divider's own ck4 and ck2.
* Run from the project's root: ngspice -b benches/blocks/ssc_fit_tb.sp (tt), or at any corner
*   SIGNOFF_CORNER=ss_125C_1v71 python3 -c 'from model import spicerun as s; print(s.run_deck(
*   "benches/blocks/ssc_fit_tb.sp", "build/run/ssc/fit_ss"))'
* Cost, one thread: 76 s (tt) and 104 s (ss) measured on a shared machine (load about 10 on 8 cores);
* ten to sixteen 20 ns transients at a 20 ps largest step,
* reltol 1e-3, KLU).
* Clocked as benches/blocks/ssc_phases_tb.sp: a pulse at fosc (1.0 GHz) -> two kit inverters -> ck
* -> div4_tspc -> ck4, ck2 -> ssc; div678 and div4_mon load ck4 with their input gates (3.1 fF each, as
* their benches measure: the cells themselves cost time and change no figure here); issc from the bias cell itself,
* settled by the operating point. For each ratio (N = 24, 28, 32: r1 r0 = 00, 01, 10) and trim code
* (0, 512, 1023), all at fosc: vc is forced through 1 mOhm at vg - 0.1 V, then (during the charge
* phase of the 3rd ck4 period) stepped to vg + 0.1 V; the mean current into vc over the 2nd ck4
* period (ilo) and over the 4th (ihi), whole periods between ck4 rising edges, give
*   G = (ilo - ihi)/0.2 V (the sharing conductance f4 Csh with vc held) and V_eq = vg - 0.1 + ilo/G.
* vg is first a guess from the code and the ratio; where the V_eq found is more than 40 mV from it, the
* run is repeated with vg = that V_eq (near the top code the source runs out of headroom above V_eq,
* and a line through two far points would misplace it).
* Prints "name = number": veq_v_rNN_cCCCC (V), g_s_rNN_cCCCC (S) for NN = 24, 28, 32 and
* CCCC = 0, 512, 1023; lsb_mv = (V_eq(544) - V_eq(512))/32 at N = 32 (mV), same vc levels: the mean
* step of the 32 codes above mid (one coarse bit), read to a few uV; a single step (513 - 512) would be
* lost in the integration error (about 0.1 mV at this tolerance). benches/blocks/ssc_tb.sp prints it.
* Any failed measurement, a ck4 that does not run, or a G that is not positive stops the deck with
* exit code 1; nothing is printed under that figure's name.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ssc.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/bias.spice
.csparam vdd_c={vdd}
.csparam fosc_c={fosc}
.param fosc=1e9 code=512 r0v=0 r1v=1 vg=0.85 tstep=12.2n
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* kit inverter from kit fets, at the sizes of sky130_fd_sc_hd__inv_2 and inv_4
.subckt kinv a y vdd vss wn=1.3 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

vdd vdd 0 {vdd}
vsrc ck0 0 pulse(0 {vdd} 0.5n 60p 60p {0.5/fosc-60p} {1/fosc})
xi1 ck0 ckm vdd 0 kinv wn=1.3 wp=2
xi2 ckm ck vdd 0 kinv wn=2.6 wp=4
cw_ck ck 0 15f
c_outbuf ck 0 4f
vrst rstb 0 pwl(0 0 1n 0 1.05n {vdd})
xdiv4 ck rstb ck4 ck2 vdd 0 div4_tspc
c_divn ck4 0 3.1f
c_divm ck4 0 3.1f
xbias vdd icp issc ibias t5 t6 t7 t8 t9 vdd 0 bias
vicp icp 0 0.7
vib ibias 0 0.7
cw_issc issc 0 2f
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
x1 ck4 ck2 vc issc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 vdd 0 vdd 0 ssc
* vc forced: vg - 0.1 V, then vg + 0.1 V from tstep (50 ps ramp)
rvc vc vcf 1e-3
vvc vcf 0 pwl(0 {vg-0.1} {tstep} {vg-0.1} {tstep+50p} {vg+0.1})

.options reltol=1e-3 klu

.control
set num_threads=1
echo "ssc_fit_tb: started"
setplot const
let vd = vdd_c
let v50 = 0.5*vd
let veq512 = 0
let vg512 = 0
let vgc = 0
let pass = 0
let again = 0
let ilo512 = 0
let ihi512 = 0
let gg512 = 0
let cnt = 0
* runs: N 24, 28, 32 x codes 0, 512, 1023, then 544 at N = 32 (the LSB)
let nn = 0
while nn lt 10
  let nr = 24 + 4*floor(nn/3)
  let cj = nn - 3*floor(nn/3)
  let cd = 512*cj
  if cj = 2
    let cd = 1023
  end
  if nn = 9
    let nr = 32
    let cd = 544
  end
  let r0x = 0
  let r1x = 0
  if nr = 28
    let r0x = 1
  end
  if nr = 32
    let r1x = 1
  end
  let vgx = -1e9
  let vgx = 0.03 + 0.83*(nr/32)*(0.5 + cd/1024)*(1e9/fosc_c)
  if nn = 9
    let vgx = const.vg512
  end
  let const.vgc = vgx
  let const.pass = 0
  let const.again = 1
  if vgx lt -1
    echo "ERROR: ssc_fit_tb: no vc guess"
    quit 1
  end
  alterparam code=$&cd
  alterparam r0v=$&r0x
  alterparam r1v=$&r1x
* second pass centred on the first pass's V_eq when the guess was more than 40 mV off
  while const.again gt 0
  let vgx = const.vgc
  alterparam vg=$&vgx
  reset
  tran 10p 20n 0 20p
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let t5 = -1
  meas tran t1 when v(ck4)=$&v50 rise=1
  meas tran t2 when v(ck4)=$&v50 rise=2
  meas tran t3 when v(ck4)=$&v50 rise=3
  meas tran t4 when v(ck4)=$&v50 rise=4
  meas tran t5 when v(ck4)=$&v50 rise=5
  if t5 le 0
    echo "ERROR: ssc_fit_tb N = $&nr code $&cd: ck4 did not rise five times in 20 ns"
    quit 1
  end
  let tsx = 12.2e-9
  if tsx le t3
    echo "ERROR: ssc_fit_tb N = $&nr code $&cd: the vc step came before the 3rd ck4 rising edge"
    quit 1
  end
  if tsx ge t3 + 1.5e-9
    echo "ERROR: ssc_fit_tb N = $&nr code $&cd: the vc step did not fall in the 3rd charge phase"
    quit 1
  end
  let ilo = 1e9
  let ihi = 1e9
  meas tran ilo avg i(vvc) from=$&t2 to=$&t3
  meas tran ihi avg i(vvc) from=$&t4 to=$&t5
  if abs(ilo) gt 1
    echo "ERROR: ssc_fit_tb N = $&nr code $&cd: mean current measurement failed"
    quit 1
  end
  if abs(ihi) gt 1
    echo "ERROR: ssc_fit_tb N = $&nr code $&cd: mean current measurement failed"
    quit 1
  end
* i(vvc): the current the sensing circuit pushes into vc (through rvc into the source)
  let gg = (ilo - ihi)/0.2
  if gg le 0
    echo "ERROR: ssc_fit_tb N = $&nr code $&cd: G not positive"
    quit 1
  end
  let veq = -1e9
  let veq = const.vgc - 0.1 + ilo/gg
  if veq lt -1
    echo "ERROR: ssc_fit_tb N = $&nr code $&cd: V_eq not computed"
    quit 1
  end
  let const.again = 0
  if const.pass = 0
    if nn lt 9
      if abs(veq - const.vgc) gt 0.04
        let const.vgc = veq
        let const.again = 1
      end
    end
  end
  let const.pass = const.pass + 1
  end
  if nn = 7
    let const.vg512 = const.vgc
  end
  let cdi = cd
  if nn lt 9
    echo "veq_v_r{$&nr}_c{$&cdi} = $&veq"
    echo "g_s_r{$&nr}_c{$&cdi} = $&gg"
    let const.cnt = const.cnt + 1
  end
  if nn = 7
    let const.veq512 = veq
  end
  if nn = 9
    let lsb = (veq - const.veq512)*1e3/32
    echo "lsb_mv = $&lsb"
    let const.cnt = const.cnt + 1
  end
  setplot const
  let nn = nn + 1
end
if cnt lt 10
  echo "ERROR: ssc_fit_tb: only $&cnt of 10 figures"
  quit 1
end
echo "ssc_fit_tb: done"
quit 0
.endc
.end

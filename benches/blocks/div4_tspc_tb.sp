* div4_tspc_tb: TSPC divide-by-4 from 250 MHz to 3.5 GHz, a slow-edge sine case, power, reset.
* Run from /work/main: ngspice -b benches/blocks/div4_tspc_tb.sp   (about 12 s at tt, 10-12 s at ss and ff, one thread)
* Other corners: a copy with another build/kit header, in build/run/<group>/.
* Prints "name = number":
*   div4_ok_fXXXX         1 if, after reset release, every one of 6 ck4 periods is 4 ck periods (+-2 %),
*                         12 ck2 periods are 24 ck periods (+-1 %), and each ck4 edge comes after a ck2
*                         falling edge by less than one ck period; XXXX = input MHz (50 ps edges);
*                         f0250s: 250 MHz sine from 0 to VDD (edges about 1 ns)
*   div4_duty_pct_fXXXX   ck4 duty (VDD/2 crossings)
*   div4_ck2_duty_pct_fXXXX
*   div4_dly_ck4r_ps_fXXXX, div4_dly_ck4f_ps_fXXXX   ck2 falling edge -> ck4 rising / falling edge
*   p_div4_tspc_uw        supply power at 1 GHz in, over 4 ck4 periods
*   div4_cin_ck_ff        charge drawn from the ck source on one rising edge at 1 GHz / VDD
*   div4_rst_ok           ck2 and ck4 stay below VDD/10 while rstb is low with ck running
*   div4_rst_release_ckperiods   ck periods from rstb rising to the first ck4 rising edge (1 to 3:
*                         A may rise only while ck is high, ck2 rises on the next ck falling edge and
*                         falls one ck period later, and ck4 rises on that ck2 falling edge)
.include build/kit/tt_27C_1v80.spice
.include build/netlists/div4_tspc.spice
.csparam vdd_c={vdd}

vddt vddt 0 {vdd}
vck ck cks pulse(0 {vdd} 0 50p 50p 450p 1n)
vsin cks 0 sin(0 0 250meg)
vrst rstb 0 pwl(0 0 2n 0 2.05n {vdd})
xt ck rstb ck4 ck2 vddt 0 div4_tspc
* gate loads of the blocks fed (their wires are cw_* inside div4_tspc): ck4 -> div678 (3.1 fF,
* div678_cin_ck4_ff), div4_mon (3.1 fF, div4_mon_cin_ck4_ff), ssc (8.4 fF: its ck4 gates in the present
* ssc netlist, same charge method); ck2 -> ssc (3.8 fF)
cl_ck4 ck4 0 15f
cl_ck2 ck2 0 4f

.control
set num_threads=1
* vectors made before the first tran live in the const plot and stay visible after each tran
let vh = vdd_c / 2
let vd = vdd_c
let fl = vector(10)
let fl[0] = 250
let fl[1] = 500
let fl[2] = 750
let fl[3] = 1000
let fl[4] = 1500
let fl[5] = 2000
let fl[6] = 2600
let fl[7] = 3000
let fl[8] = 3500
let fl[9] = 250
let i = 0
foreach lbl f0250 f0500 f0750 f1000 f1500 f2000 f2600 f3000 f3500 f0250s
  let f = fl[i] * 1e6
  let t = 1 / f
  let th = t / 2 - 50p
  let vsa = 0
  let vso = 0
  let vpa = vd
  if i = 9
    let vsa = vd / 2
    let vso = vd / 2
    let vpa = 0
  end
  alter @vck[pulse] = [ 0 $&vpa 0 50p 50p $&th $&t ]
  alter @vsin[sin] = [ $&vso $&vsa $&f ]
  let tstep = t / 50
  let tstop = 2n + 36 * t
  tran $&tstep $&tstop 0 $&tstep
  let tm = 2n + 6 * t
  let ok = 1
  let rv = vector(8)
  foreach k 1 2 3 4 5 6 7
    let rr$k = -1
    meas tran rr$k when v(ck4)=$&vh rise=$k td=$&tm
    let rv[$k] = rr$k
  end
  foreach k 1 2 3 4 5 6
    let per = rv[$k+1] - rv[$k]
    if abs(per / (4 * t) - 1) gt 0.02
      let ok = 0
    end
  end
  let c1 = -1
  let c13 = -1
  meas tran c1 when v(ck2)=$&vh rise=1 td=$&tm
  meas tran c13 when v(ck2)=$&vh rise=13 td=$&tm
  if abs((c13 - c1) / (24 * t) - 1) gt 0.01
    let ok = 0
  end
  let ff1 = -1
  let cf1 = -1
  let cr2 = -1
  meas tran ff1 when v(ck4)=$&vh fall=1 td=$&rr2
  meas tran cf1 when v(ck2)=$&vh fall=1 td=$&c1
  meas tran cr2 when v(ck2)=$&vh rise=2 td=$&tm
  let duty = 100 * (ff1 - rr2) / (rr3 - rr2)
  let duty2 = 100 * (cf1 - c1) / (cr2 - c1)
  let tlo = rr3 - t
  let t2f = -1
  meas tran t2f when v(ck2)=$&vh fall=1 td=$&tlo
  let dr = rr3 - t2f
  let tlo = ff1 - t
  let t2g = -1
  meas tran t2g when v(ck2)=$&vh fall=1 td=$&tlo
  let df = ff1 - t2g
  if dr le 0 | dr ge t | df le 0 | df ge t
    let ok = 0
  end
  if ok = 0
    let duty = -1
    let duty2 = -1
    let dr = -1e-12
    let df = -1e-12
  end
  let dr_ps = dr * 1e12
  let df_ps = df * 1e12
  echo "div4_ok_$lbl = $&ok"
  echo "div4_duty_pct_$lbl = $&duty"
  echo "div4_ck2_duty_pct_$lbl = $&duty2"
  echo "div4_dly_ck4r_ps_$lbl = $&dr_ps"
  echo "div4_dly_ck4f_ps_$lbl = $&df_ps"
  if i = 3
*   1 GHz: power over 4 ck4 periods; input charge on the ck rising edge at 20 ns
    let pw = -1
    meas tran ia avg i(vddt) from=$&rr2 to=$&rr6
    let pw = -ia * vd * 1e6
    echo "p_div4_tspc_uw = $&pw"
    meas tran qck integ i(vck) from=20n to=20.25n
    let cin = abs(qck) / vd * 1e15
    echo "div4_cin_ck_ff = $&cin"
  end
  let i = i + 1
end

* reset asserted while ck runs (1 GHz), released at 30 ns
alter @vsin[sin] = [ 0 0 250meg ]
alter @vck[pulse] = [ 0 $&vd 0 50p 50p 450p 1n ]
alter @vrst[pwl] = [ 0 0 2n 0 2.05n $&vd 15.3n $&vd 15.35n 0 30.3n 0 30.35n $&vd ]
tran 20p 45n 0 20p
let m2 = 1
let m4 = 1
meas tran m2 max v(ck2) from=16n to=30.3n
meas tran m4 max v(ck4) from=16n to=30.3n
let rok = 0
if m2 lt 0.1 * vd & m4 lt 0.1 * vd
  let rok = 1
end
echo "div4_rst_ok = $&rok"
let a4 = -1
meas tran a4 when v(ck4)=$&vh rise=1 td=30.3n
let n4 = (a4 - 30.3n) / 1n
echo "div4_rst_release_ckperiods = $&n4"
.endc
.end

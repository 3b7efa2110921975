* div4_tspc_tb: TSPC divide-by-4 from 250 MHz to 3.5 GHz, a slow-edge case, power, reset.
* Run from /work/main: ngspice -b benches/blocks/div4_tspc_tb.sp
* Cost, one thread, per corner: about 20 s (see doc/blocks/div4_tspc.md, Benches and their cost).
* Other corners: a copy with another build/kit header (benches/blocks/misc_corners.sh, benches/crossings.sh).
* Real drivers (design review F5): ck comes from the ring's output stage, two kit inverters (1/2 um,
* standing for the ring stage that drives the buffer, then the ring's own 2/4 um buffer) fed by an
* ideal pulse, on the ring's clock net (its 15 fF wire and the output buffer's 4 fF gate); rstb from
* a small logic buffer (0.42/0.84 um, then 0.84/1.68 um). For the slow-edge case a weak final
* inverter (0.84/1.68 um, L = 1 um) replaces the ring's buffer (10-90 % edges about 1.2 ns at 250 MHz,
* as a 250 MHz sine from 0 to VDD has).
* Prints "name = number":
*   div4_ok_fXXXX         1 if, after reset release, every one of 6 ck4 periods is 4 ck periods (+-2 %),
*                         12 ck2 periods are 24 ck periods (+-1 %), and each ck4 edge comes after a ck2
*                         falling edge by less than one ck period; XXXX = input MHz (ring buffer edges);
*                         f0250s: 250 MHz through the weak final inverter (edges about 1.2 ns)
*   div4_duty_pct_fXXXX   ck4 duty (VDD/2 crossings)
*   div4_ck2_duty_pct_fXXXX
*   div4_dly_ck4r_ps_fXXXX, div4_dly_ck4f_ps_fXXXX   ck2 falling edge -> ck4 rising / falling edge
*   p_div4_tspc_uw        supply power at 1 GHz in, over 4 ck4 periods
*   div4_cin_ck_ff        charge drawn by the ck pin on one rising edge at 1 GHz / VDD
*   div4_ck_edge_ps       10-90 % rise time of ck at the pin, 1 GHz and 250 MHz slow-edge case (_s)
*   div4_rst_ok           ck2 and ck4 stay below VDD/10 while rstb is low with ck running
*   div4_rst_release_ckperiods   ck periods from rstb rising to the first ck4 rising edge (1 to 3:
*                         A may rise only while ck is high, ck2 rises on the next ck falling edge and
*                         falls one ck period later, and ck4 rises on that ck2 falling edge)
.include build/kit/tt_27C_1v80.spice
.include build/netlists/div4_tspc.spice
.csparam vdd_c={vdd}

* kit inverter with the diffusions xschem's kit symbols give (nf = 1)
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 L={l} W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L={l} W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends

vddt vddt 0 {vdd}
* the drivers' own supply (p_div4_tspc_uw is the divider's alone)
vddd vddd 0 {vdd}
vck cks0 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
* ring side: an inverter standing for the ring stage, then the ring's buffer (2/4 um); the weak
* inverter has its own first inverter, so its gates do not load the ring-buffer path
xdck1 cks0 ckm vddd 0 tb_inv wn=1 wp=2
xdck2 ckm ckds vddd 0 tb_inv wn=2 wp=4
xdckw1 cks0 ckmw vddd 0 tb_inv wn=1 wp=2
xdckw ckmw ckdw vddd 0 tb_inv wn=0.84 wp=1.68 l=1
rdrs ckds ckw 1
rdrw ckdw ckw 1e12
* the ring's clock net: its 15 fF wire (cw_ck in the ring) and the output buffer's input (4 fF)
cw_ck ckw 0 15f
cin_outbuf ckw 0 4f
* 0 V source at the pin: the charge the divider itself draws
vmck ckw ck 0
vrst rstbs 0 pwl(0 0 2n 0 2.05n {vdd})
xdrst rstbs rstb vddd 0 tb_drv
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
  if i = 9
    alter rdrs = 1e12
    alter rdrw = 1
  end
  alter @vck[pulse] = [ 0 $&vd 0 50p 50p $&th $&t ]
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
    meas tran qck integ i(vmck) from=19.95n to=20.45n
    let cin = abs(qck) / vd * 1e15
    echo "div4_cin_ck_ff = $&cin"
  end
  if (i = 3) | (i = 9)
    let e10 = -1
    let e90 = -1
    let v10 = 0.1 * vd
    let v90 = 0.9 * vd
    meas tran e10 when v(ck)=$&v10 rise=1 td=$&tm
    meas tran e90 when v(ck)=$&v90 rise=1 td=$&tm
    let eps = (e90 - e10) * 1e12
    if (e10 lt 0) | (e90 lt e10)
      let eps = -1
    end
    if i = 3
      echo "div4_ck_edge_ps = $&eps"
    else
      echo "div4_ck_edge_ps_s = $&eps"
    end
  end
  let i = i + 1
end

* reset asserted while ck runs (1 GHz), released at 30 ns
alter rdrs = 1
alter rdrw = 1e12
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

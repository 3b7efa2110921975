* bias_tb: beta-multiplier bias bench (cell bias). Run from the project root: ngspice -b benches/blocks/bias_tb.sp
* Each output sources into a diode-connected NMOS to vss, as in its consumer (port near 0.7 V).
* (1) op at the corner's vdd: output currents (uA), their error against nominal (%), port voltages,
*     power; (2) the same at vdd 1.71 and 1.89 V (supply sensitivity of icp); (3) en = 0: output and
*     supply currents; (4) start-up: VDD ramp 0 -> vdd in 20 ns with en tied to VDD, and en rising at
*     2 us with VDD up; time until all three outputs are within 2 % of their final values; the
*     filter bypass's opening (tb falls through vdd/2) and vpf's distance from its operating-point
*     value at the opening and at worst from the opening to 3 us after the start;
* (5) compliance: a copy with its three ports forced to 0.5 V, then 0.8 V (the consumer range);
* (6) the pump current DAC: icp at the coarse codes t9..t5 = 0, 31 and each bit alone.
* Prints: icp_ua, issc_ua, ibias_ua, icp_err_pct, issc_err_pct, ibias_err_pct, v_icp, v_issc, v_ibias,
* power_uw, icp_vdd_pct (icp change from 1.71 to 1.89 V), ioff_na (largest output with en = 0),
* idd_off_na, t_start_vdd_us, t_start_en_us, comp_pct (largest output change, port 0.5 -> 0.8 V),
* t_bypass_vdd_us, t_bypass_en_us (bypass opening after the ramp's or the en edge's start),
* vpf_err_open_vdd_mv, vpf_err_open_en_mv (|vpf - op| at the opening), vpf_err_max_vdd_mv,
* vpf_err_max_en_mv (largest |vpf - op| from the opening to 3 us), issc_err_max_vdd_pct,
* issc_err_max_en_pct (largest |issc/op - 1| over the same window), vpf_err_3us_vdd_mv, vpf_err_3us_en_mv,
* icp_c00_ua, icp_c31_ua (icp at t9..t5 = 0 and 31), icp_dac_ratio (their ratio, 47/16 by design),
* icp_bit_err_pct (largest error of a bit's weight against 2^k units of code 0's sixteenth).
* Trim bits: code 512 (t9 high) everywhere but in section 6.
* A measurement that fails leaves its preset: start-up 1e6 us, compliance 100 %, never a pass.
* Real driver (design review F5): en comes from a small logic buffer, two kit inverters (0.42/0.84 um,
* then 0.84/1.68 um) fed by an ideal level or step, on its own supply (power_uw is the cell's alone);
* in the start-up copy s2 the buffer sits on that copy's supply. Copy s1 ties en to its ramping VDD.
* Cost, one thread, per corner: about 12 s (see doc/blocks/bias.md, Benches and their cost).
.include build/kit/tt_27C_1v80.spice
.include build/netlists/bias.spice
* kit inverter with the diffusions xschem's kit symbols give (nf = 1)
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends
* a small logic buffer: two inverters, 0.42/0.84 um then 0.84/1.68 um
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends

.param vsup={vdd} ben=1 b5=0 b6=0 b7=0 b8=0 b9=1
vdd vdd 0 {vsup}
vddd vddd 0 {vsup}
ven ens 0 {ben*vsup}
xden ens en vddd 0 tb_drv
vt5 tb5 0 {b5*vsup}
vt6 tb6 0 {b6*vsup}
vt7 tb7 0 {b7*vsup}
vt8 tb8 0 {b8*vsup}
vt9 tb9 0 {b9*vsup}
xb en icp issc ibias tb5 tb6 tb7 tb8 tb9 vdd 0 bias
* consumers: diode-connected NMOS, current read through 0 V sources
vm1 icp c1 0
xl1 c1 c1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
vm2 issc c2 0
xl2 c2 c2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
vm3 ibias c3 0
xl3 c3 c3 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1

* start-up copies: s1 has VDD ramping 0 -> vdd in 20 ns from 0.1 us, en tied to its VDD;
* s2 has VDD up and en rising at 2 us (50 ps edge)
vdds1 vdds1 0 pwl(0 0 100n 0 120n {vsup})
xs1 vdds1 s1i s1s s1b 0 0 0 0 vdds1 vdds1 0 bias
vs1i s1i s1ic 0
xs1l1 s1ic s1ic 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
vs1s s1s s1sc 0
xs1l2 s1sc s1sc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
vs1b s1b s1bc 0
xs1l3 s1bc s1bc 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1
vdds2 vdds2 0 {vsup}
vens2 ens2s 0 pwl(0 0 2u 0 2.00005u {vsup})
xdens2 ens2s ens2 vdds2 0 tb_drv
xs2 ens2 s2i s2s s2b 0 0 0 0 vdds2 vdds2 0 bias
vs2i s2i s2ic 0
xs2l1 s2ic s2ic 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
vs2s s2s s2sc 0
xs2l2 s2sc s2sc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
vs2b s2b s2bc 0
xs2l3 s2bc s2bc 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1
* compliance copy, on its own supply: ports forced by sources (0.5 V, then 0.8 V)
.param vport=0.5
vddc vddc 0 {vsup}
xc en ci cs cb 0 0 0 0 vddc vddc 0 bias
vci ci 0 {vport}
vcs cs 0 {vport}
vcb cb 0 {vport}

.control
set num_threads=1
* ---------- (1) operating point at the corner's vdd ----------
op
let a_icp = i(vm1)*1e6
let a_issc = i(vm2)*1e6
let a_ibias = i(vm3)*1e6
let eicp = (a_icp/0.995-1)*100
let eissc = (a_issc/2.84-1)*100
let eibias = (a_ibias/10-1)*100
let vicp = v(c1)
let vissc = v(c2)
let vibias = v(c3)
let pw = -i(vdd)*v(vdd)*1e6
* operating-point references for the start-up figures (same vdd, same loads)
let vpfop = v(xb.vpf)
let issop = i(vm2)
set vpfo = "$&vpfop"
set isso = "$&issop"
let vh = v(vdd)/2
set vhs = "$&vh"
echo "icp_ua = $&a_icp"
echo "issc_ua = $&a_issc"
echo "ibias_ua = $&a_ibias"
echo "icp_err_pct = $&eicp"
echo "issc_err_pct = $&eissc"
echo "ibias_err_pct = $&eibias"
echo "v_icp = $&vicp"
echo "v_issc = $&vissc"
echo "v_ibias = $&vibias"
echo "power_uw = $&pw"
* ---------- (2) supply sensitivity ----------
alterparam vsup=1.71
reset
op
let ilo = i(vm1)
set ilo = "$&ilo"
alterparam vsup=1.89
reset
op
let dv = (i(vm1)/($ilo) - 1)*100
echo "icp_vdd_pct = $&dv"
alterparam vsup={vdd}
* ---------- (3) en = 0 ----------
alterparam ben=0
reset
op
let ioff = abs(i(vm1))
if abs(i(vm2)) gt ioff
  let ioff = abs(i(vm2))
end
if abs(i(vm3)) gt ioff
  let ioff = abs(i(vm3))
end
let ioffn = ioff*1e9
let iddoff = -i(vdd)*1e9
echo "ioff_na = $&ioffn"
echo "idd_off_na = $&iddoff"
alterparam ben=1
reset
* ---------- (5) compliance ----------
let cpct = 100
op
let c1 = i(vci)
let c2 = i(vcs)
let c3 = i(vcb)
set c1s = "$&c1"
set c2s = "$&c2"
set c3s = "$&c3"
alterparam vport=0.8
reset
op
let d1 = abs(i(vci)/($c1s) - 1)*100
let d2 = abs(i(vcs)/($c2s) - 1)*100
let d3 = abs(i(vcb)/($c3s) - 1)*100
let cpct = d1
if d2 gt cpct
  let cpct = d2
end
if d3 gt cpct
  let cpct = d3
end
echo "comp_pct = $&cpct"
alterparam vport=0.5
reset
* ---------- (6) pump current DAC ----------
alterparam b9=0
reset
op
let ic0 = i(vm1)
set ic0s = "$&ic0"
set berrs = 0
alterparam b5=1
reset
op
let w = abs((i(vm1) - $ic0s)/($ic0s/16) - 1)*100
let m = $berrs
if w gt m
  set berrs = "$&w"
end
alterparam b5=0
alterparam b6=1
reset
op
let w = abs((i(vm1) - $ic0s)/($ic0s/16)/2 - 1)*100
let m = $berrs
if w gt m
  set berrs = "$&w"
end
alterparam b6=0
alterparam b7=1
reset
op
let w = abs((i(vm1) - $ic0s)/($ic0s/16)/4 - 1)*100
let m = $berrs
if w gt m
  set berrs = "$&w"
end
alterparam b7=0
alterparam b8=1
reset
op
let w = abs((i(vm1) - $ic0s)/($ic0s/16)/8 - 1)*100
let m = $berrs
if w gt m
  set berrs = "$&w"
end
alterparam b8=0
alterparam b9=1
reset
op
let w = abs((i(vm1) - $ic0s)/($ic0s/16)/16 - 1)*100
let m = $berrs
if w gt m
  set berrs = "$&w"
end
alterparam b5=1
alterparam b6=1
alterparam b7=1
alterparam b8=1
reset
op
let ic31 = i(vm1)
let ic0u = $ic0s*1e6
let ic31u = ic31*1e6
let dr = ic31/$ic0s
let berr = $berrs
echo "icp_c00_ua = $&ic0u"
echo "icp_c31_ua = $&ic31u"
echo "icp_dac_ratio = $&dr"
echo "icp_bit_err_pct = $&berr"
alterparam b5=0
alterparam b6=0
alterparam b7=0
alterparam b8=0
reset
* ---------- (4) start-up ----------
* gear integration: trapezoidal rings in the currents of the 0 V sources at the 5 ns steps
* reltol 1e-4: the vpf figures are read to 0.01 mV (1e-3 moves them by 0.2 mV)
option method=gear reltol=1e-4
tran 1n 5u 0 5n
meas tran f1i find i(vs1i) at=1.95u
meas tran f1s find i(vs1s) at=1.95u
meas tran f1b find i(vs1b) at=1.95u
meas tran f2i find i(vs2i) at=3.95u
meas tran f2s find i(vs2s) at=3.95u
meas tran f2b find i(vs2b) at=3.95u
* last time each output is outside +-2 % of its final value (the settle time)
let e1 = (abs(i(vs1i)/f1i-1) gt 0.02) or (abs(i(vs1s)/f1s-1) gt 0.02) or (abs(i(vs1b)/f1b-1) gt 0.02)
let e2 = (abs(i(vs2i)/f2i-1) gt 0.02) or (abs(i(vs2s)/f2s-1) gt 0.02) or (abs(i(vs2b)/f2b-1) gt 0.02)
let t1 = 1
let t2 = 1
meas tran t1 when e1=0.5 fall=last
meas tran t2 when e2=0.5 fall=last
let ts1 = (t1 - 100n)*1e6
let ts2 = (t2 - 2u)*1e6
echo "t_start_vdd_us = $&ts1"
echo "t_start_en_us = $&ts2"
* bypass opening and vpf after it (vpf - op in mV, issc error in %)
let tb1 = 1
let tb2 = 1
meas tran tb1 when v(xs1.tb)=$vhs fall=last
meas tran tb2 when v(xs2.tb)=$vhs fall=last
let tbp1 = (tb1 - 100n)*1e6
let tbp2 = (tb2 - 2u)*1e6
echo "t_bypass_vdd_us = $&tbp1"
echo "t_bypass_en_us = $&tbp2"
let ev1 = abs(v(xs1.vpf) - $vpfo)*1e3
let ev2 = abs(v(xs2.vpf) - $vpfo)*1e3
let es1 = abs(i(vs1s)/$isso - 1)*100
let es2 = abs(i(vs2s)/$isso - 1)*100
let vo1 = 1e6
let vo2 = 1e6
let vm1 = 1e6
let vm2 = 1e6
let im1 = 100
let im2 = 100
let v31 = 1e6
let v32 = 1e6
if tb1 lt 3.1u
  meas tran vo1 find ev1 at=$&tb1
  meas tran vm1 max ev1 from=$&tb1 to=3.1u
  meas tran im1 max es1 from=$&tb1 to=3.1u
end
if tb2 lt 5u
  meas tran vo2 find ev2 at=$&tb2
  meas tran vm2 max ev2 from=$&tb2 to=5u
  meas tran im2 max es2 from=$&tb2 to=5u
end
meas tran v31 find ev1 at=3.1u
meas tran v32 find ev2 at=5u
echo "vpf_err_open_vdd_mv = $&vo1"
echo "vpf_err_open_en_mv = $&vo2"
echo "vpf_err_max_vdd_mv = $&vm1"
echo "vpf_err_max_en_mv = $&vm2"
echo "issc_err_max_vdd_pct = $&im1"
echo "issc_err_max_en_pct = $&im2"
echo "vpf_err_3us_vdd_mv = $&v31"
echo "vpf_err_3us_en_mv = $&v32"
.endc

.end

* div4_mon_tb: divide ck4 by 4 for the frequency monitor (ck16), at ck4 = 250 MHz (1 GHz plan point).
* Run from /work/main: ngspice -b benches/blocks/div4_mon_tb.sp
* Cost, one thread, per corner: about 3 s (see doc/blocks/div4_mon.md, Benches and their cost).
* Other corners: a copy with another build/kit header (benches/blocks/misc_corners.sh, benches/crossings.sh).
* Real drivers (design review F5): ck4 comes from div4_tspc's ck4 output stage (two kit inverters,
* nfet_01v8_lvt 0.6 / pfet 1.68 um, then 1.0 / 2.0 um) fed by an ideal pulse, on the ck4 net of the
* loop (div4_tspc's 6 fF wire, div678's 3.1 fF and the ssc's 8.4 fF of gates); rstb comes from a
* small logic buffer (0.42/0.84 um, then 0.84/1.68 um).
* Prints "name = number":
*   div4_mon_ratio       ck16 period / ck4 period, mean of two ck16 periods
*   div4_mon_ok          1 if both periods are 4 ck4 periods within 0.05
*   div4_mon_duty_pct    ck16 duty
*   div4_mon_fmax_ok     1 if it still divides by 4 with ck4 = 500 MHz (the block's limit)
*   p_div4_mon_uw        supply power at ck4 = 250 MHz over two ck16 periods
*   div4_mon_cin_ck4_ff  charge drawn by the ck4 pin on one rising edge / VDD
*   div4_mon_rst_ok      ck16 below VDD/10 while rstb is low with ck4 running
*   div4_mon_rst_release_ck4periods   rstb rising -> first ck16 rising edge, in ck4 periods
*                        (the 2nd ck4 rising edge after the release, plus the clock-to-output delay)
.include build/kit/tt_27C_1v80.spice
.include build/netlists/div4_mon.spice
.csparam vdd_c={vdd}

* kit inverter with the diffusions xschem's kit symbols give (nf = 1); nl = 1 takes nfet_01v8_lvt
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt tb_invl a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends
* a small logic buffer for the levels
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends
* div4_tspc's ck4 output stage: inverter m2 (lvt 0.6 / 1.68 um), then the ck4 driver (lvt 1.0 / 2.0 um)
.subckt tb_ck4drv a y vdd vss
x1 a m vdd vss tb_invl wn=0.6 wp=1.68
x2 m y vdd vss tb_invl wn=1.0 wp=2.0
.ends
* the drivers' own supply (the power figures are the divider's alone)
vddd vddd 0 {vdd}
vddm vddm 0 {vdd}
vck ck4s 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
xdck ck4s ck4w vddd 0 tb_ck4drv
* the rest of the ck4 net: div4_tspc's cw_ck4 (6 fF), div678 (3.1 fF), ssc (8.4 fF)
cw_ck4 ck4w 0 17.5f
* 0 V source at the pin: the charge the divider itself draws
vmck ck4w ck4 0
vrst rstbs 0 pwl(0 0 2n 0 2.05n {vdd} 45.3n {vdd} 45.35n 0 60.3n 0 60.35n {vdd})
xdrst rstbs rstb vddd 0 tb_drv
xm ck4 rstb ck16 vddm 0 div4_mon
* gate load of the logic input (its wire is cw_ck16 inside div4_mon)
cl_ck16 ck16 0 2f

.control
set num_threads=1
let vh = vdd_c / 2
let vd = vdd_c
let t4 = 4n
tran 40p 75n 0 40p
* first ck16 rising edge is the 2nd ck4 rising edge after the release at 2 ns
foreach k 1 2 3
  let cm$k = -1
  meas tran cm$k when v(ck16)=$&vh rise=$k td=2n
end
let p1 = (cm2 - cm1) / t4
let p2 = (cm3 - cm2) / t4
let ratio = (p1 + p2) / 2
let ok = 1
if abs(p1 - 4) gt 0.05 | abs(p2 - 4) gt 0.05
  let ok = 0
  let ratio = -1
end
let cmf = -1
meas tran cmf when v(ck16)=$&vh fall=1 td=$&cm1
let duty = 100 * (cmf - cm1) / (cm2 - cm1)
echo "div4_mon_ratio = $&ratio"
echo "div4_mon_ok = $&ok"
echo "div4_mon_duty_pct = $&duty"
let pw = -1
meas tran ia avg i(vddm) from=$&cm1 to=$&cm3
let pw = -ia * vd * 1e6
echo "p_div4_mon_uw = $&pw"
meas tran qck integ i(vmck) from=19.95n to=20.45n
let cin = abs(qck) / vd * 1e15
echo "div4_mon_cin_ck4_ff = $&cin"
* reset asserted at 45.3 ns, released at 60.3 ns
let mc = 1
meas tran mc max v(ck16) from=46n to=60.3n
let rok = 0
if mc lt 0.1 * vd
  let rok = 1
end
echo "div4_mon_rst_ok = $&rok"
let ac = -1
meas tran ac when v(ck16)=$&vh rise=1 td=60.3n
let nc = (ac - 60.3n) / t4
echo "div4_mon_rst_release_ck4periods = $&nc"
* the block's limit: ck4 = 500 MHz
alter @vck[pulse] = [ 0 $&vd 0 50p 50p 0.95n 2n ]
alter @vrst[pwl] = [ 0 0 2n 0 2.05n $&vd ]
tran 20p 30n 0 20p
foreach k 1 2 3
  let cm$k = -1
  meas tran cm$k when v(ck16)=$&vh rise=$k td=2n
end
let okm = 0
if abs((cm2 - cm1) / 2n - 4) lt 0.05 & abs((cm3 - cm2) / 2n - 4) lt 0.05
  let okm = 1
end
echo "div4_mon_fmax_ok = $&okm"
.endc
.end

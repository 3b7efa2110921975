* div678_tb: divide ck4 by 6 / 7 / 8 at the 1 GHz plan point (ck4 = 250 MHz), power, reset.
* Run from /work/main: ngspice -b benches/blocks/div678_tb.sp
* Cost, one thread, per corner: about 30 s (see doc/blocks/div678.md, Benches and their cost).
* Other corners: a copy with another build/kit header (benches/blocks/misc_corners.sh, benches/crossings.sh).
* Real drivers (design review F5): ck4 comes from div4_tspc's ck4 output stage (two kit inverters,
* nfet_01v8_lvt 0.6 / pfet 1.68 um, then 1.0 / 2.0 um) fed by an ideal 250 MHz pulse, on the ck4 net
* of the loop (div4_tspc's 6 fF wire, div4_mon's 3.1 fF and the ssc's 8.4 fF of gates); r0, r1 and
* rstb come from small logic buffers (0.42/0.84 um, then 0.84/1.68 um).
* Prints "name = number":
*   div678_ratio_rXX     fb period / ck4 period, mean of two fb periods (r1r0 = XX)
*   div678_ok_rXX        1 if both fb periods are the expected ratio (6, 7, 8, 8) within 0.05 ck4 period
*                        and fb rises less than 2 ns after a ck4 rising edge
*   div678_fbhigh_rXX    fb high time in ck4 periods
*   div678_tckq_ps_rXX   ck4 rising edge -> fb rising edge
*   div678_fmax_ok       1 if /7 still divides with ck4 = 500 MHz (the block's limit)
*   p_div678_uw          supply power at ck4 = 250 MHz, /8 (N = 32 at 1 GHz), over two fb periods
*   div678_cin_ck4_ff    charge drawn by the ck4 pin on one rising edge / VDD
*   div678_selfstart_ok_rXX  1 if, started without reset in the state q0..q3 = 0 1 0 0 (a parasitic
*                        cycle of a plain Johnson counter), fb has the right period after 5 ck4 periods
*   div678_rst_ok        fb below VDD/10 while rstb is low with ck4 running
*   div678_rst_release_ck4periods   rstb rising -> first fb rising edge, in ck4 periods
*                        (the 4th ck4 rising edge after the release, plus the clock-to-output delay)
.include build/kit/tt_27C_1v80.spice
.include build/netlists/div678.spice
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
vdd6 vdd6 0 {vdd}
vck ck4s 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
xdck ck4s ck4w vddd 0 tb_ck4drv
* the rest of the ck4 net: div4_tspc's cw_ck4 (6 fF), div4_mon (3.1 fF), ssc (8.4 fF)
cw_ck4 ck4w 0 17.5f
* 0 V source at the pin: the charge the divider itself draws
vmck ck4w ck4 0
vrst rstbs 0 pwl(0 0 2n 0 2.05n {vdd})
vr0 r0s 0 0
vr1 r1s 0 0
xdrst rstbs rstb vddd 0 tb_drv
xdr0 r0s r0 vddd 0 tb_drv
xdr1 r1s r1 vddd 0 tb_drv
x6 ck4 r0 r1 rstb fb vdd6 0 div678
* gate load of the PFD and BBPD inputs (their wire is cw_fb inside div678)
cl_fb fb 0 4f
* start state for the self-start runs: q0..q3 = 0 1 0 0, outside every counting loop (slave nodes
* s1 = !q). Forced only while each operating point is solved; in the other runs rstb is low at t = 0
* and clears the flip-flops.
.ic v(x6.q0)=0 v(x6.q1)={vdd} v(x6.q2)=0 v(x6.q3)=0
.ic v(x6.s1_0)={vdd} v(x6.s1_1)=0 v(x6.s1_2)={vdd} v(x6.s1_3)={vdd}

.control
set num_threads=1
* vectors made before the first tran live in the const plot and stay visible after each tran
let vh = vdd_c / 2
let vd = vdd_c
let t4 = 4n
let rv0 = 0 * vector(4)
let rv1 = 0 * vector(4)
let rv0[1] = vd
let rv0[3] = vd
let rv1[2] = vd
let rv1[3] = vd
let nexp = vector(4)
let nexp[0] = 6
let nexp[1] = 7
let nexp[2] = 8
let nexp[3] = 8
let j = 0
foreach rl r00 r01 r10 r11
  let a0 = rv0[j]
  let a1 = rv1[j]
  alter @vr0[dc] = $&a0
  alter @vr1[dc] = $&a1
  let tstop = 4n + 2.3 * nexp[j] * t4 + 4 * t4
  tran 40p $&tstop 0 40p
* first fb rising edge is the 4th ck4 rising edge after the release at 2 ns
  foreach k 1 2 3
    let fb$k = -1
    meas tran fb$k when v(fb)=$&vh rise=$k td=2n
  end
  let p1 = (fb2 - fb1) / t4
  let p2 = (fb3 - fb2) / t4
  let ratio = (p1 + p2) / 2
  let okr = 1
  if abs(p1 - nexp[j]) gt 0.05 | abs(p2 - nexp[j]) gt 0.05
    let okr = 0
  end
  let fbf = -1
  meas tran fbf when v(fb)=$&vh fall=1 td=$&fb1
  let fbh = (fbf - fb1) / t4
  let tlo = fb1 - t4
  let c4r = -1
  meas tran c4r when v(ck4)=$&vh rise=1 td=$&tlo
  let tckq = (fb1 - c4r) * 1e12
  if tckq le 0 | tckq ge 2000
    let okr = 0
  end
  if okr = 0
    let ratio = -1
    let fbh = -1
    let tckq = -1
  end
  echo "div678_ratio_$rl = $&ratio"
  echo "div678_ok_$rl = $&okr"
  echo "div678_fbhigh_$rl = $&fbh"
  echo "div678_tckq_ps_$rl = $&tckq"
  if j = 2
    let pw = -1
    meas tran ia avg i(vdd6) from=$&fb1 to=$&fb3
    let pw = -ia * vd * 1e6
    echo "p_div678_uw = $&pw"
    meas tran qck integ i(vmck) from=19.95n to=20.45n
    let cin = abs(qck) / vd * 1e15
    echo "div678_cin_ck4_ff = $&cin"
  end
  let j = j + 1
end

* the block's limit: ck4 = 500 MHz, /7
alter @vr0[dc] = $&vd
alter @vr1[dc] = 0
alter @vck[pulse] = [ 0 $&vd 0 50p 50p 0.95n 2n ]
tran 20p 50n 0 20p
foreach k 1 2 3
  let fb$k = -1
  meas tran fb$k when v(fb)=$&vh rise=$k td=2n
end
let okm = 0
if abs((fb2 - fb1) / 2n - 7) lt 0.05 & abs((fb3 - fb2) / 2n - 7) lt 0.05
  let okm = 1
end
echo "div678_fmax_ok = $&okm"

* self-start: no reset, start state 0 1 0 0 (.ic above), /6 and /8
setplot const
alter @vck[pulse] = [ 0 $&vd 0 50p 50p 1.95n 4n ]
alter @vrst[pwl] = [ 0 $&vd 1n $&vd ]
let js = 0
foreach rl r00 r10
  let a1 = vd * js
  alter @vr0[dc] = 0
  alter @vr1[dc] = $&a1
  tran 40p 90n 0 40p
  let n = 6 + 2 * js
  foreach k 1 2 3
    let fb$k = -1
    meas tran fb$k when v(fb)=$&vh rise=$k td=20n
  end
  let oks = 0
  if abs((fb2 - fb1) / t4 - n) lt 0.05 & abs((fb3 - fb2) / t4 - n) lt 0.05
    let oks = 1
  end
  echo "div678_selfstart_ok_$rl = $&oks"
  let js = js + 1
end

* reset asserted while ck4 runs (250 MHz, /7), released at 60.3 ns
alter @vr0[dc] = $&vd
alter @vr1[dc] = 0
alter @vrst[pwl] = [ 0 0 2n 0 2.05n $&vd 40.3n $&vd 40.35n 0 60.3n 0 60.35n $&vd ]
tran 40p 85n 0 40p
let mf = 1
meas tran mf max v(fb) from=41n to=60.3n
let rok = 0
if mf lt 0.1 * vd
  let rok = 1
end
echo "div678_rst_ok = $&rok"
let afb = -1
meas tran afb when v(fb)=$&vh rise=1 td=60.3n
let nfb = (afb - 60.3n) / t4
echo "div678_rst_release_ck4periods = $&nfb"
.endc
.end

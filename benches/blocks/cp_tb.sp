* cp_tb: charge pump bench (cell cp). Run from the project root: ngspice -b benches/blocks/cp_tb.sp
* Ideal 1.17 uA into icp. (1) DC: vc held by a source, swept 0.3-1.5 V, up = 1 and dn = 1 in turn, for
* each ratio, at the corner's vdd and again at vdd = 1.71 V (the window budget's supply).
* (2) en = 0 leakage at vc 0.45 / 0.85 / 1.25 V. (3) transient: vc on an ideal 2 pF, up/upb/dn/dnb
* from the real PFD (cell pfd) at zero phase error, 31.25 MHz, so up and dn pulse together for the
* PFD's own reset width (the pulse at lock), N = 32, from vc 0.45, 0.85, 1.25 V.
* Prints: iup_nXX_0vYY / idn_nXX_0vYY (uA), mismatch_pct_nXX (max |Iup-Idn|/mean over 0.45-1.25 V),
* spread_up_pct_nXX / spread_dn_pct_nXX (max deviation from the 0.85 V value over the window, at the
* corner's vdd) and the same with suffix _1v71; leak_en0_pa (max |I(vc)|, en = 0); q_cycle_fc_0vYY
* (net charge into vc per reference cycle, from vc = 0.YY V), q_on_fc_0v85 / q_off_fc_0v85 (charge
* moved across the rising / falling edge of the pulse), q_edge_max_fc (largest of those at the three
* levels), ripple_pp_mv (largest vc ripple in a cycle), q_cycle_en0_fc (largest |net charge| per cycle
* with en = 0 and the pulses running), q_en_off_fc (largest |charge| into vc when en falls); idd_ua
* (supply current at rest, en = 1, N = 32); pfd_pulse_ps (the up pulse width that drives the pump,
* 50 % crossings, vc 0.85 V).
* Real drivers (design review F5): in the transient the pump inputs come from the PFD, whose ref and
* fb come from two kit inverters each (0.42/0.84 um, then 0.84/1.68 um, div678's output stage) fed
* by ideal pulses; en comes from a small logic buffer (the same two inverters). In the DC parts the
* logic inputs (up, upb, dn, dnb, r0, r1, en of xcp) also pass through such buffers, whose outputs
* at rest are the rails; xcpb's inputs are tied to the rails.
* Cost, one thread, per corner: about 1.5 min (see doc/blocks/cp.md, Benches and their cost).
.include build/kit/tt_27C_1v80.spice
.include build/netlists/cp.spice
.include build/netlists/pfd.spice

* kit inverter with the diffusions xschem's kit symbols give (nf = 1)
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends
* two inverters: div678's output stage for ref and fb, a small logic buffer for the levels
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends

.param vsup={vdd} bup=0 bdn=0 br0=0 br1=0 ben=1
vdd vdd 0 {vsup}
* the drivers' own supply (idd_ua is the pump's alone)
vddd vddd 0 {vsup}
vr0 r0s 0 {br0*vsup}
vr1 r1s 0 {br1*vsup}
ven ens 0 {ben*vsup}
xdr0 r0s r0 vddd 0 tb_drv
xdr1 r1s r1 vddd 0 tb_drv
xden ens en vddd 0 tb_drv
vvc vc 0 0.85
* instance a: the pulse/leak device (up, dn from parameters); instance b: dn = 1 for the DC sweep
vbs vbs 0 {vsup}
vddb vddb 0 {vsup}
iicp vbs icp 1.17u
vup ups 0 {bup*vsup}
vupb upbs 0 {(1-bup)*vsup}
vdn dns 0 {bdn*vsup}
vdnb dnbs 0 {(1-bdn)*vsup}
xdup ups up vddd 0 tb_drv
xdupb upbs upb vddd 0 tb_drv
xddn dns dn vddd 0 tb_drv
xddnb dnbs dnb vddd 0 tb_drv
xcp up upb dn dnb vc icp r0 r1 en vdd 0 cp
iicpb vbs icpb 1.17u
evcb vcbx 0 vc 0 1
vmb vcbx vcb 0
xcpb 0 vddb vddb 0 vcb icpb r0 r1 en vddb 0 cp
* instances t1..t3: transient, N = 32, each vc on an ideal 2 pF released at 20 ns from 0.45 / 0.85 /
* 1.25 V. ref and fb rise together every 32 ns from 40 ns (ideal sources, 50 ps edges, then the
* drivers); each pump has its own PFD (pt1..pt3, rst low from a logic buffer), and the PFD outputs
* carry their 2 fF wires as in pll_core. en falls at 215 ns (between pulses).
vddt vddt 0 {vsup}
vddp vddp 0 {vsup}
vreft refts 0 pulse(0 {vsup} 40n 50p 50p {16n-50p} 32n)
vfbt fbts 0 pulse(0 {vsup} 40n 50p 50p {16n-50p} 32n)
vrstt rstts 0 0
xdreft refts reft vddd 0 tb_drv
xdfbt fbts fbt vddd 0 tb_drv
xdrstt rstts rstt vddd 0 tb_drv
cw_reft reft 0 12f
cw_fbt fbt 0 12f
vent ents 0 pwl(0 {vsup} 215n {vsup} 215.1n 0)
xdent ents ent vddd 0 tb_drv
vrel rel 0 pwl(0 1 20n 1 20.1n 0)
.model swrel sw vt=0.5 vh=0.1 ron=10 roff=1e15
vf1 vf1 0 0.45
srel1 vf1 vt1 rel 0 swrel
ct1 vt1 0 2p
iicpt1 vbs icpt1 1.17u
xpt1 reft fbt rstt upt1 upbt1 dnt1 dnbt1 vddp 0 pfd
cw_upt1 upt1 0 2f
cw_upbt1 upbt1 0 2f
cw_dnt1 dnt1 0 2f
cw_dnbt1 dnbt1 0 2f
xt1 upt1 upbt1 dnt1 dnbt1 vt1 icpt1 0 vddt ent vddt 0 cp
vf2 vf2 0 0.85
srel2 vf2 vt2 rel 0 swrel
ct2 vt2 0 2p
iicpt2 vbs icpt2 1.17u
xpt2 reft fbt rstt upt2 upbt2 dnt2 dnbt2 vddp 0 pfd
cw_upt2 upt2 0 2f
cw_upbt2 upbt2 0 2f
cw_dnt2 dnt2 0 2f
cw_dnbt2 dnbt2 0 2f
xt2 upt2 upbt2 dnt2 dnbt2 vt2 icpt2 0 vddt ent vddt 0 cp
vf3 vf3 0 1.25
srel3 vf3 vt3 rel 0 swrel
ct3 vt3 0 2p
iicpt3 vbs icpt3 1.17u
xpt3 reft fbt rstt upt3 upbt3 dnt3 dnbt3 vddp 0 pfd
cw_upt3 upt3 0 2f
cw_upbt3 upbt3 0 2f
cw_dnt3 dnt3 0 2f
cw_dnbt3 dnbt3 0 2f
xt3 upt3 upbt3 dnt3 dnbt3 vt3 icpt3 0 vddt ent vddt 0 cp

.control
set num_threads=1
* ---------- (1) DC sweeps: xcp with up = 1 gives Iup = I(vvc); xcpb with dn = 1 gives Idn = -I(vmb) ----------
* window indices of the 0.01 V sweep: 0.45 V -> 15, 0.85 V -> 55, 1.25 V -> 95
alterparam bup=1
alterparam bdn=0
foreach sup 0 1
  if $sup = 1
    alterparam vsup=1.71
  end
  foreach nv 24 28 32
    alterparam br0=0
    alterparam br1=0
    if $nv = 28
      alterparam br0=1
    end
    if $nv = 32
      alterparam br1=1
    end
    reset
    dc vvc 0.3 1.5 0.01
    let ia = i(vvc)*1e6
    let ib = i(vmb)*1e6
    let iaw = ia[15,95]
    let ibw = ib[15,95]
    let a85 = ia[55]
    let b85 = ib[55]
    let su = vecmax(abs(iaw/a85-1))*100
    let sd = vecmax(abs(ibw/b85-1))*100
    let mm = vecmax(abs(iaw-ibw)/((iaw+ibw)/2))*100
    if $sup = 0
      let a45 = ia[15]
      let a125 = ia[95]
      let b45 = ib[15]
      let b125 = ib[95]
      echo "iup_n{$nv}_0v45 = $&a45"
      echo "iup_n{$nv}_0v85 = $&a85"
      echo "iup_n{$nv}_1v25 = $&a125"
      echo "idn_n{$nv}_0v45 = $&b45"
      echo "idn_n{$nv}_0v85 = $&b85"
      echo "idn_n{$nv}_1v25 = $&b125"
      echo "mismatch_pct_n{$nv} = $&mm"
      echo "spread_up_pct_n{$nv} = $&su"
      echo "spread_dn_pct_n{$nv} = $&sd"
    else
      echo "mismatch_pct_n{$nv}_1v71 = $&mm"
      echo "spread_up_pct_n{$nv}_1v71 = $&su"
      echo "spread_dn_pct_n{$nv}_1v71 = $&sd"
    end
  end
end
alterparam vsup={vdd}

* ---------- (2) en = 0 leakage: xcp with up = dn = 0, then up = dn = 1; xcpb with dn = 1 ----------
alterparam br1=1
alterparam ben=0
alterparam bup=0
alterparam bdn=0
reset
dc vvc 0.45 1.25 0.4
let l0 = vecmax(abs(i(vvc)))
let l1 = vecmax(abs(i(vmb)))
set l0 = "$&l0"
set l1 = "$&l1"
alterparam bup=1
alterparam bdn=1
reset
dc vvc 0.45 1.25 0.4
let l2 = vecmax(abs(i(vvc)))
let leak = vecmax(vector(3)*0 + $l0)
if $l1 gt leak
  let leak = $l1
end
if l2 gt leak
  let leak = l2
end
let leakpa = leak*1e12
echo "leak_en0_pa = $&leakpa"
* ---------- (3) transient at lock: net charge per cycle, edge charges, en = 0 ----------
* xcp and xcpb stay disabled (en = 0 from part 2) and idle. Gear integration: with trapezoidal
* integration this deck can stop on "timestep too small" at a pulse edge.
* Samples: just before the pulses at 71 and 199 ns (4 cycles; the pulses begin about 0.4 ns after
* each 32 ns step, one PFD delay); around the pulse that follows the 168 ns edge (1 ns before the edge,
* the middle of that instance's up pulse, 5 ns after the edge); en falls at 215 ns: 214 and 230 ns
* (the step of en alone); en = 0: 231 and 327 ns (3 cycles).
* A failed meas leaves no vector in this fresh plot, so its figure below prints without a number.
option method=gear
tran 5p 330n 0 50p
let vhp = v(vddp)[0] / 2
let qmax = 0
let rmax = 0
let emax = 0
let xmax = 0
foreach k 1 2 3
  meas tran ur{$k} when v(upt{$k})=$&vhp rise=1 td=167n
  meas tran uf{$k} when v(upt{$k})=$&vhp fall=1 td=167n
  let tmid = (ur{$k} + uf{$k}) / 2
  meas tran va{$k} find v(vt{$k}) at=71n
  meas tran vb{$k} find v(vt{$k}) at=199n
  meas tran vp{$k} find v(vt{$k}) at=167n
  meas tran vm{$k} find v(vt{$k}) at=$&tmid
  meas tran vq{$k} find v(vt{$k}) at=173n
  meas tran vx{$k} find v(vt{$k}) at=214n
  meas tran vy{$k} find v(vt{$k}) at=230n
  meas tran ve{$k} find v(vt{$k}) at=231n
  meas tran vf{$k} find v(vt{$k}) at=327n
  meas tran pp{$k} pp v(vt{$k}) from=167n to=199n
  let qc = (vb{$k} - va{$k})*2e-12/4*1e15
  let qon = (vm{$k} - vp{$k})*2e-12*1e15
  let qoff = (vq{$k} - vm{$k})*2e-12*1e15
  let qe = (vf{$k} - ve{$k})*2e-12/3*1e15
  let qx = (vy{$k} - vx{$k})*2e-12*1e15
  let rp = pp{$k}*1e3
  if $k = 1
    echo "q_cycle_fc_0v45 = $&qc"
  end
  if $k = 2
    let pw = (uf{$k} - ur{$k})*1e12
    echo "q_cycle_fc_0v85 = $&qc"
    echo "q_on_fc_0v85 = $&qon"
    echo "q_off_fc_0v85 = $&qoff"
    echo "pfd_pulse_ps = $&pw"
  end
  if $k = 3
    echo "q_cycle_fc_1v25 = $&qc"
  end
  if abs(qon) gt qmax
    let qmax = abs(qon)
  end
  if abs(qoff) gt qmax
    let qmax = abs(qoff)
  end
  if rp gt rmax
    let rmax = rp
  end
  if abs(qe) gt emax
    let emax = abs(qe)
  end
  if abs(qx) gt xmax
    let xmax = abs(qx)
  end
end
echo "q_edge_max_fc = $&qmax"
echo "ripple_pp_mv = $&rmax"
echo "q_cycle_en0_fc = $&emax"
echo "q_en_off_fc = $&xmax"
* ---------- supply current at rest (up = dn = 0, en = 1, N = 32), xcp alone ----------
alterparam ben=1
alterparam bup=0
alterparam bdn=0
reset
op
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
.endc

.end

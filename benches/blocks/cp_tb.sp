* ---- cp_tb.sp  charge pump on the PFD's own pulses -----------------------------------------------
.include build/kit/tt_27C_1v80.spice
.include build/netlists/cp.spice
.include build/netlists/pfd.spice
.include build/netlists/cp_mim.spice

* -- drivers -------------------------------------------------------------------------------------
* kit inverter with the diffusions of xschem's kit symbols (nf = 1)
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends

* div678's output stage, for ref and fb and as a buffer for every level
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends

* one pump on its own PFD, vc on Cp through the probe vs
.subckt tb_slot vc ref fb rst en icp vdd vddp
xpfd ref fb rst up upb dn dnb vddp 0 pfd
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
xcp up upb dn dnb vp icp 0 vdd en vdd 0 cp
vs vp vc 0
xcm vc 0 cp_mim
.ends

.param vsup={vdd} bup=0 bdn=0 br0=0 br1=0 ben=1
vdd vdd 0 {vsup}
vddd vddd 0 {vsup}
vbs vbs 0 {vsup}

* -- DC copies: xcp (up, dn from parameters), xcpb (dn = 1) ----------------------------------------
vr0 r0s 0 {br0*vsup}
vr1 r1s 0 {br1*vsup}
ven ens 0 {ben*vsup}
xdr0 r0s r0 vddd 0 tb_drv
xdr1 r1s r1 vddd 0 tb_drv
xden ens en vddd 0 tb_drv
vvc vc 0 0.85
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

* -- transient copies: N = 32, vc 0.45 / 0.65 / 0.85 / 1.05 / 1.25 V ------------------------------
* ref and fb rise together every 32 ns from 40 ns. vc is held until 20 ns and en falls at 215 ns.
vddt vddt 0 {vsup}
vddp vddp 0 {vsup}
vreft refts 0 pulse(0 {vsup} 40n 50p 50p {16n-50p} 32n)
vfbt fbts 0 pulse(0 {vsup} 40n 50p 50p {16n-50p} 32n)
xdreft refts reft vddd 0 tb_drv
xdfbt fbts fbt vddd 0 tb_drv
xdrstt 0 rstt vddd 0 tb_drv
cw_reft reft 0 12f
cw_fbt fbt 0 12f
vent ents 0 pwl(0 {vsup} 215n {vsup} 215.1n 0)
xdent ents ent vddd 0 tb_drv
vrel rel 0 pwl(0 1 20n 1 20.1n 0)
.model swrel sw vt=0.5 vh=0.1 ron=10 roff=1e15
vf1 vf1 0 0.45
vf2 vf2 0 0.65
vf3 vf3 0 0.85
vf4 vf4 0 1.05
vf5 vf5 0 1.25
srel1 vf1 vt1 rel 0 swrel
srel2 vf2 vt2 rel 0 swrel
srel3 vf3 vt3 rel 0 swrel
srel4 vf4 vt4 rel 0 swrel
srel5 vf5 vt5 rel 0 swrel
iicpt1 vbs icpt1 1.17u
iicpt2 vbs icpt2 1.17u
iicpt3 vbs icpt3 1.17u
iicpt4 vbs icpt4 1.17u
iicpt5 vbs icpt5 1.17u
xt1 vt1 reft fbt rstt ent icpt1 vddt vddp tb_slot
xt2 vt2 reft fbt rstt ent icpt2 vddt vddp tb_slot
xt3 vt3 reft fbt rstt ent icpt3 vddt vddp tb_slot
xt4 vt4 reft fbt rstt ent icpt4 vddt vddp tb_slot
xt5 vt5 reft fbt rstt ent icpt5 vddt vddp tb_slot

.control
set num_threads=1
set nfail = 0

* -- DC sweeps: Iup = I(vvc) with up = 1, Idn = -I(vmb) -------------------------------------------
* sweep indices: 0.45 V -> 15, 0.85 V -> 55, 1.25 V -> 95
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

* -- en = 0 leakage ------------------------------------------------------------------------------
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

* -- transient: charge per period at zero phase error ---------------------------------------------
* Charge is the integral of vs's current over whole periods, never one step's current: with trap
* and 40 ps steps that current alternates by microamperes. Gear with a 5 ps largest step keeps the
* per-period charge within 0.005 fC of a 2 ps run.
* q0 is read over the three periods of 102-198 ns (edges at 104, 136 and 168 ns), the edge charges
* around the 168 ns pulse split at its middle, en's own step over 214-230 ns and en = 0 over the
* three periods of 230-326 ns.
option method=gear
tran 1p 330n 0 5p
let vhp = v(vddp)[0] / 2
let bad = -1e30
let qmax = 0
let q0max = 0
let rmax = 0
let emax = 0
let xmax = 0
foreach k 1 2 3 4 5
  let ur{$k} = bad
  let uf{$k} = bad
  let qa{$k} = bad
  let qn{$k} = bad
  let qf{$k} = bad
  let qx{$k} = bad
  let qe{$k} = bad
  let pp{$k} = bad
  meas tran ur{$k} when v(xt{$k}.up)=$&vhp rise=1 td=167n
  meas tran uf{$k} when v(xt{$k}.up)=$&vhp fall=1 td=167n
  let tmid = (ur{$k} + uf{$k}) / 2
  meas tran qa{$k} integ i(v.xt{$k}.vs) from=102n to=198n
  meas tran qn{$k} integ i(v.xt{$k}.vs) from=167n to=$&tmid
  meas tran qf{$k} integ i(v.xt{$k}.vs) from=$&tmid to=173n
  meas tran qx{$k} integ i(v.xt{$k}.vs) from=214n to=230n
  meas tran qe{$k} integ i(v.xt{$k}.vs) from=230n to=326n
  meas tran pp{$k} pp v(vt{$k}) from=167n to=199n
  if (ur{$k} eq bad) or (uf{$k} eq bad) or (qa{$k} eq bad) or (qn{$k} eq bad) or (qf{$k} eq bad) or (qx{$k} eq bad) or (qe{$k} eq bad) or (pp{$k} eq bad)
    echo "cp_tb: ERROR a transient measurement failed at level $k"
    set nfail = 1
  else
    let q0 = qa{$k}/3*1e15
    let qon = qn{$k}*1e15
    let qoff = qf{$k}*1e15
    let qe = qe{$k}/3*1e15
    let qx = qx{$k}*1e15
    let rp = pp{$k}*1e3
    if $k = 1
      echo "q0_fc_0v45 = $&q0"
    end
    if $k = 2
      echo "q0_fc_0v65 = $&q0"
    end
    if $k = 3
      let pw = (uf{$k} - ur{$k})*1e12
      echo "q0_fc_0v85 = $&q0"
      echo "q_on_fc_0v85 = $&qon"
      echo "q_off_fc_0v85 = $&qoff"
      echo "pfd_pulse_ps = $&pw"
    end
    if $k = 4
      echo "q0_fc_1v05 = $&q0"
    end
    if $k = 5
      echo "q0_fc_1v25 = $&q0"
    end
    if ($k ge 2) and ($k le 4) and (abs(q0) gt q0max)
      let q0max = abs(q0)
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
end
if $nfail = 0
  echo "q0_max_fc = $&q0max"
  echo "q_edge_max_fc = $&qmax"
  echo "ripple_pp_mv = $&rmax"
  echo "q_cycle_en0_fc = $&emax"
  echo "q_en_off_fc = $&xmax"
end

* -- supply current at rest (en = 1, N = 32, up = dn = 0), xcp alone -------------------------------
alterparam ben=1
alterparam bup=0
alterparam bdn=0
reset
op
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
if $nfail = 1
  echo "cp_tb: FAILED"
  quit 1
end
.endc

.end

* ---- fit_cp_tb.sp  pump charge at zero offset for the model's fit --------------------------------
.include build/kit/tt_27C_1v80.spice
.include build/netlists/cp.spice
.include build/netlists/pfd.spice
.include build/netlists/cp_mim.spice

* -- drivers -------------------------------------------------------------------------------------
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends

* div678's output stage
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends

* -- pump on its own PFD, N = 32, vc on Cp ---------------------------------------------------------
.subckt tb_slot vc ref fb rst icp vdd
xpfd ref fb rst up upb dn dnb vdd 0 pfd
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
xcp up upb dn dnb vp icp 0 vdd vdd vdd 0 cp
vs vp vc 0
xcm vc 0 cp_mim
.ends

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vbs vbs 0 {vdd}
vref refs 0 pulse(0 {vdd} 40n 50p 50p {16n-50p} 32n)
vfb fbs 0 pulse(0 {vdd} 40n 50p 50p {16n-50p} 32n)
xdref refs ref vddd 0 tb_drv
xdfb fbs fb vddd 0 tb_drv
xdrst 0 rst vddd 0 tb_drv
cw_ref ref 0 12f
cw_fb fb 0 12f

* vc held at its level until 20 ns
vrel rel 0 pwl(0 1 20n 1 20.1n 0)
.model swrel sw vt=0.5 vh=0.1 ron=10 roff=1e15
vf1 vf1 0 0.65
vf2 vf2 0 0.85
vf3 vf3 0 1.05
srel1 vf1 v1 rel 0 swrel
srel2 vf2 v2 rel 0 swrel
srel3 vf3 v3 rel 0 swrel
iicp1 vbs icp1 1.17u
iicp2 vbs icp2 1.17u
iicp3 vbs icp3 1.17u
x1 v1 ref fb rst icp1 vdd tb_slot
x2 v2 ref fb rst icp2 vdd tb_slot
x3 v3 ref fb rst icp3 vdd tb_slot

.control
set num_threads=1
set nfail = 0

* Charge is integrated over the two periods of 70-134 ns (edges at 72 and 104 ns), leaving out the
* first period after the release. Gear with a 5 ps largest step is within 0.005 fC of a 2 ps run.
option method=gear
tran 1p 136n 0 5p
let vh = v(vdd)[0]/2
let bad = -1e30
foreach k 1 2 3
  let qa{$k} = bad
  meas tran qa{$k} integ i(v.x{$k}.vs) from=70n to=134n
  if qa{$k} eq bad
    echo "fit_cp_tb: ERROR no charge measured at level $k"
    set nfail = 1
  else
    let q0 = qa{$k}/2*1e15
    if $k eq 1
      echo "q0_fc_0v65 = $&q0"
    end
    if $k eq 2
      echo "q0_fc_0v85 = $&q0"
    end
    if $k eq 3
      echo "q0_fc_1v05 = $&q0"
    end
  end
end

* on-time: mean width of up and dn at half supply, periods 2 and 3
let won = 0
foreach sig up dn
  foreach td 70n 102n
    let w = bad
    meas tran w trig v(x2.$sig) val=$&vh rise=1 td=$td targ v(x2.$sig) val=$&vh fall=1 td=$td
    if w le 0
      echo "fit_cp_tb: ERROR no $sig pulse after $td"
      set nfail = 1
    else
      let won = won + w/4
    end
  end
end
if $nfail eq 0
  let pon = won*1e12
  echo "pfd_on_ps = $&pon"
else
  echo "fit_cp_tb: FAILED"
  quit 1
end
.endc
.end

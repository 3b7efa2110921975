* dcmon bench: the duty-cycle monitor reads clk_out at 1.0 GHz and 750 MHz, duties 40-60 %
* The clock comes from a real chain: an ideal phase-locked source of duty D (1.0 GHz = 32 x fref,
* then 750 MHz = 24 x fref) through the ring's output stage (two kit inverters, 1/2 and 2/4 um) on the
* ring's clock net (15 fF of wire and div4_tspc's 3.6 fF), then outbuf into its 0.5 pF kit MIM load;
* dcmon reads clk_out. ck is the 31.25 MHz reference from two kit inverters (as in vcmon_tb); each sel
* line comes from a kit inverter (a logic flop's output stage) on 4 fF of wire.
* The successive approximation of rtl/dcmon.sv runs in the control section with the same timing: at a
* rising edge of ck the logic sets the trial code, the comparator decides at the third falling edge
* after it, the logic reads cmp at the next rising edge (the run stops 0.5 ns after that edge, reads
* cmp, alters the sel sources and resumes). Ten points, one 16-period window (512 ns) each, six periods of lead-in:
*   1.0 GHz: 40 45 50 55 60 %, then 750 MHz: 60 55 50 45 40 % (each step moves vd by 5 % of vdd).
* In each window the filter settles for one period, then each of the five bits takes three periods
* (trial code at a rising edge, decision at the third falling edge after it, read at the next rising).
* The true duty is clk_out's at vdd/2 (mean of four cycles in the window's last periods); the
* reported duty is 34.5 + code (code c: vd between the taps at 34 + c and 35 + c % of vdd).
* Prints per point dcmon_code_*, dcmon_duty_pct_*, dcmon_true_pct_*, dcmon_err_pct_*,
* dcmon_health_* (1: outside 45-55 %), dcmon_vd_pct_* (vd at the last decision, % of vdd),
* dcmon_vd_drift_mv_* (vd at the last decision minus vd at the first), dcmon_vd_minus_vt_mv_* (at
* the last decision, against the last trial's tap), and dcmon_error_pct (worst |reported - true|,
* percentage points); the supply current dcmon_idd_ua (the cell's vdd), dcmon_filter_uw (drawn from
* clk_out by the filter),
* dcmon_meas_ok. A failed measure sets dcmon_meas_ok = 0 and dcmon_error_pct = 1000.
* Run from /work/main: ngspice -b benches/blocks/dcmon_tb.sp
* Cost, one thread, per corner: 12.7 min at tt_27C_1v80, 13.4 min at ss_125C_1v71, 14.5 min at
* ff_m40C_1v89 (two runs side by side; doc/blocks/dcmon.md, Benches and their cost).
.include build/kit/tt_27C_1v80.spice
.include build/netlists/outbuf.spice
.include build/netlists/dcmon.spice
* kit inverter with the diffusions xschem's kit symbols give (nf = 1)
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends
* the ring's clock buffer and the ring stage before it
.subckt tb_ringdrv a y vdd vss
x1 a m vdd vss tb_inv wn=1 wp=2
x2 m y vdd vss tb_inv wn=2 wp=4
.ends
* a small logic buffer (0.42/0.84 um, then 0.84/1.68 um), the reference buffer that drives ref_in
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends
.param fref=31.25e6 kedge=3
* 40-45-50-55-60 % at 1.0 GHz, then 60-55-50-45-40 % at 750 MHz; window p starts at 2 ns + 32 ns x (6 + 16 p)
.param tw0=194n tw=512n
Vdn dn 0 pwl(0 0.40 {tw0+1*tw} 0.40 {tw0+1*tw+1n} 0.45 {tw0+2*tw} 0.45 {tw0+2*tw+1n} 0.50
+ {tw0+3*tw} 0.50 {tw0+3*tw+1n} 0.55 {tw0+4*tw} 0.55 {tw0+4*tw+1n} 0.60
+ {tw0+6*tw} 0.60 {tw0+6*tw+1n} 0.55 {tw0+7*tw} 0.55 {tw0+7*tw+1n} 0.50
+ {tw0+8*tw} 0.50 {tw0+8*tw+1n} 0.45 {tw0+9*tw} 0.45 {tw0+9*tw+1n} 0.40)
Vdd vdd 0 {vdd}
* the drivers' own supply
Vddd vddd 0 {vdd}
* phase-locked clock of duty v(dn): high while cos(phase) > cos(pi D); 1.0 GHz before window 5
Bsrc cks 0 v = {vdd}/2*(1 + tanh(kedge*(cos(2*pi*fref*(time < tw0+5*tw ? 32 : 24)*time) - cos(pi*v(dn)))))
Xdck cks ck vddd 0 tb_ringdrv
cw_ck ck 0 15f
cin_div4 ck 0 3.6f
Xob ck clk_out vddd 0 outbuf
XCL clk_out 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
* the filter's current from clk_out is read here
Vmf clk_out clk_dm 0
* reference
Vref refs 0 pulse(0 {vdd} 2n 200p 200p {16n-200p} 32n)
Xdref refs ref vddd 0 tb_drv
cw_ref ref 0 9.2f
* sel lines: source = not sel, through one kit inverter each
Vs0 ss0 0 {vdd}
Vs1 ss1 0 {vdd}
Vs2 ss2 0 {vdd}
Vs3 ss3 0 {vdd}
Vs4 ss4 0 {vdd}
Xds0 ss0 sel0 vddd 0 tb_inv
Xds1 ss1 sel1 vddd 0 tb_inv
Xds2 ss2 sel2 vddd 0 tb_inv
Xds3 ss3 sel3 vddd 0 tb_inv
Xds4 ss4 sel4 vddd 0 tb_inv
cw_s0 sel0 0 4f
cw_s1 sel1 0 4f
cw_s2 sel2 0 4f
cw_s3 sel3 0 4f
cw_s4 sel4 0 4f
* the monitor on its own supply (dcmon_idd_ua)
Vdm vdm 0 {vdd}
X1 clk_dm ref sel0 sel1 sel2 sel3 sel4 cmp vdm 0 dcmon

.control
set num_threads=1
let np = 10
let vddv = 1.8
* stop times: 0.5 ns after each rising edge of ck that the logic acts on
let tedge = 2e-9 + 0.5e-9
let code = vector(10) * 0
let p = 0
let ks = 0
let tnext = tedge + 32e-9*(6 + 1)
stop when time > $&tnext
tran 10p 5.32u 0 20p
while p lt np
  let nn = length(time) - 1
  let vddv = v(vdd)[0]
  let cv = v(cmp)[$&nn]
  let c = code[$&p]
  if ks eq 0
    let c = 16
  else
    let b = 5 - ks
    if cv lt vddv/2
      let c = c - 2^b
    end
    if b gt 0
      let c = c + 2^(b - 1)
    end
  end
  let code[$&p] = c
  foreach bit 0 1 2 3 4
    let bv = floor(c/2^$bit) - 2*floor(c/2^($bit+1))
    let sv = vddv*(1 - bv)
    alter @vs$bit[dc] = $&sv
  end
  let ks = ks + 1
  if ks eq 6
    let ks = 0
    let p = p + 1
  end
  delete all
  if p lt np
    let tnext = tedge + 32e-9*(6 + 16*p + 1 + 3*ks)
    stop when time > $&tnext
  end
  resume
end
* ---- figures
let ok = 1
let nl = length(time) - 1
let vddv = v(vdd)[0]
if time[$&nl] lt 5.31e-6
  echo dcmon: the run ended early
  let ok = 0
end
let vh = vddv/2
let worst = 0
let idd = -1e30
let pf = -1e30
meas tran idd avg i(vdm) from=100n to=5.31u
let pfil = v(clk_out)*i(vmf)
meas tran pf avg pfil from=100n to=5.31u
if idd lt -1e29
  let ok = 0
end
if pf lt -1e29
  let ok = 0
end
let p = 0
foreach nm 1g_d40 1g_d45 1g_d50 1g_d55 1g_d60 750m_d60 750m_d55 750m_d50 750m_d45 750m_d40
  * four cycles in the window's last four periods
  let tm = 2e-9 + 32e-9*(6 + 16*p + 12)
  let dsum = 0
  foreach cyc 1 2 3 4
    let tr1 = -1e30
    let tf1 = -1e30
    let tr2 = -1e30
    meas tran tr1 when v(clk_out)=vh rise=$cyc td=$&tm
    let cyc1 = $cyc + 1
    meas tran tr2 when v(clk_out)=vh rise=$&cyc1 td=$&tm
    if tr1 gt -1e29
      meas tran tf1 when v(clk_out)=vh fall=1 td=$&tr1
    end
    if tr1 lt -1e29
      let ok = 0
    end
    if tf1 lt -1e29
      let ok = 0
    end
    if tr2 lt -1e29
      let ok = 0
    end
    let dsum = dsum + (tf1 - tr1)/(tr2 - tr1)
  end
  let dtrue = 100*dsum/4
  let c = code[$&p]
  let dmeas = 34.5 + c
  let err = dmeas - dtrue
  let aerr = abs(err)
  if aerr gt worst
    let worst = aerr
  end
  let hb = 0
  if c lt 11
    let hb = 1
  end
  if c gt 20
    let hb = 1
  end
  * vd at the first and the last decision (0.1 ns before the falling edge of ck's source)
  let td1 = 2e-9 + 32e-9*(6 + 16*p + 4) - 16.1e-9
  let td5 = 2e-9 + 32e-9*(6 + 16*p + 16) - 16.1e-9
  let vd1 = -1e30
  let vd5 = -1e30
  let vt5 = -1e30
  meas tran vd1 find v(x1.vd) at=$&td1
  meas tran vd5 find v(x1.vd) at=$&td5
  meas tran vt5 find v(x1.vt) at=$&td5
  if vd1 lt -1e29
    let ok = 0
  end
  if vd5 lt -1e29
    let ok = 0
  end
  if vt5 lt -1e29
    let ok = 0
  end
  let vdmv = 1e3*(vd5 - vd1)
  let vdpct = 100*vd5/vddv
  let vdvt = 1e3*(vd5 - vt5)
  echo dcmon_code_$nm = $&c
  echo dcmon_duty_pct_$nm = $&dmeas
  echo dcmon_true_pct_$nm = $&dtrue
  echo dcmon_err_pct_$nm = $&err
  echo dcmon_health_$nm = $&hb
  echo dcmon_vd_pct_$nm = $&vdpct
  echo dcmon_vd_drift_mv_$nm = $&vdmv
  echo dcmon_vd_minus_vt_mv_$nm = $&vdvt
  let p = p + 1
end
let idd_ua = -1e6*idd
let pf_uw = 1e6*pf
if ok eq 0
  let worst = 1000
end
echo dcmon_meas_ok = $&ok
echo dcmon_idd_ua = $&idd_ua
echo dcmon_filter_uw = $&pf_uw
echo dcmon_error_pct = $&worst
.endc
.end

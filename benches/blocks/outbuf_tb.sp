* outbuf bench: a 1 GHz, 50 % duty clock into ck on the ring's clock net, clk_out loaded by 0.5 pF of
* kit MIM (the clock tree). Prints edges, duty, delay, power, input cap.
* Run from /work/main: ngspice -b benches/blocks/outbuf_tb.sp
* Cost, one thread, per corner: about 2 s (see doc/blocks/outbuf.md, Benches and their cost).
* Real driver (design review F5): ck comes from the ring's output stage, two kit inverters (1/2 um,
* standing for the ring stage that drives the buffer, then the ring's own 2/4 um buffer) fed by an
* ideal 1 GHz pulse (50 ps edges), on the ring's clock net: its 15 fF wire (cw_ck in the ring) and
* div4_tspc's 3.6 fF input (div4_cin_ck_ff).
.include build/kit/tt_27C_1v80.spice
.include build/netlists/outbuf.spice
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
.param tr=50p per=1n
Vdd vdd 0 {vdd}
* the drivers' own supply (outbuf_power_mw is the buffer's alone)
Vddd vddd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 0.2n {tr} {tr} {per/2-tr} {per})
Xdck cks ck vddd 0 tb_ringdrv
cw_ck ck 0 15f
cin_div4 ck 0 3.6f
X1 ck clk_out vdd 0 outbuf
* clock-tree load: 0.5 pF kit MIM, (W+0.15)^2 x 2 fF/um2 = 0.500 pF at tt
XCL clk_out 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
* input capacitance: a second copy driven alone by its own source, no load change on the first
Vcki ckis 0 pulse(0 {vdd} 0.2n {tr} {tr} {per/2-tr} {per})
Xdcki ckis ckiw vddd 0 tb_ringdrv
cw_cki ckiw 0 15f
cin_div4i ckiw 0 3.6f
Vmcki ckiw cki 0
X2 cki out2 vdd2 0 outbuf
Vdd2 vdd2 0 {vdd}
XCL2 out2 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
.control
set num_threads=1
tran 2p 10.2n
foreach m tr10 tr90 tf90 tf10 tr50 tf50 tr50b tin50 pavg vmin vmax qin vdd_v
  let $m = -1e30
end
* cycles 6..9 are settled; the output edges are measured in cycle 8
meas tran vdd_v avg v(vdd) from=6.2n to=10.2n
let v10 = 0.1*vdd_v
let v50 = 0.5*vdd_v
let v90 = 0.9*vdd_v
meas tran tin50 when v(ck)=v50 rise=8
meas tran tr50 when v(clk_out)=v50 rise=8
meas tran tf50 when v(clk_out)=v50 fall=8
meas tran tr50b when v(clk_out)=v50 rise=9
meas tran tr10 when v(clk_out)=v10 rise=8
meas tran tr90 when v(clk_out)=v90 rise=8
meas tran tf90 when v(clk_out)=v90 fall=8
meas tran tf10 when v(clk_out)=v10 fall=8
meas tran pavg avg i(vdd) from=6.2n to=10.2n
meas tran vmin min v(clk_out) from=6.2n to=10.2n
meas tran vmax max v(clk_out) from=6.2n to=10.2n
* charge drawn from the input source over one rising edge and the following high half
meas tran qin integ i(vmcki) from=7.2n to=7.7n
let ok = 1
foreach m tr10 tr90 tf90 tf10 tr50 tf50 tr50b tin50 pavg vmin vmax qin vdd_v
  if $m lt -1e29
    echo failed meas: $m
    let ok = 0
  end
end
let rise_ps = 1e12*(tr90-tr10)
let fall_ps = 1e12*(tf10-tf90)
let duty_pct = 100*(tf50-tr50)/(tr50b-tr50)
let delay_ps = 1e12*(tr50-tin50)
let power_mw = -1e3*pavg*vdd_v
let cin_ff = 1e15*abs(qin)/vdd_v
let swing_v = vmax-vmin
* budgets: edges <= 150 ps, duty 45-55 %, input <= 10 fF, power <= 3.2 mW (tt budget)
let pass = ok
if rise_ps gt 150
  let pass = 0
end
if fall_ps gt 150
  let pass = 0
end
if duty_pct lt 45
  let pass = 0
end
if duty_pct gt 55
  let pass = 0
end
if cin_ff gt 10
  let pass = 0
end
if power_mw gt 3.2
  let pass = 0
end
echo outbuf_meas_ok = $&ok
echo outbuf_pass = $&pass
echo outbuf_rise_ps = $&rise_ps
echo outbuf_fall_ps = $&fall_ps
echo outbuf_duty_pct = $&duty_pct
echo outbuf_delay_ps = $&delay_ps
echo outbuf_power_mw = $&power_mw
echo outbuf_cin_ff = $&cin_ff
echo outbuf_swing_v = $&swing_v
.endc
.end

* outbuf bench: 1 GHz, 50 % duty clock into ck (15 fF wire load of the ring's clock net),
* clk_out loaded by 0.5 pF of kit MIM (the clock tree). Prints edges, duty, delay, power, input cap.
* Run from /work/main: ngspice -b benches/blocks/outbuf_tb.sp  (about 2 s)
* Input: linear ramps of 150 ps (0-100 %), i.e. 120 ps 10-90 %, a ring-like edge.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/outbuf.spice
.param tr=150p per=1n
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 0.2n {tr} {tr} {per/2-tr} {per})
cw_ck ck 0 15f
X1 ck clk_out vdd 0 outbuf
* clock-tree load: 0.5 pF kit MIM, (W+0.15)^2 x 2 fF/um2 = 0.500 pF at tt
XCL clk_out 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
* input capacitance: a second copy driven alone by its own source, no load change on the first
Vcki cki 0 pulse(0 {vdd} 0.2n {tr} {tr} {per/2-tr} {per})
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
meas tran qin integ i(vcki) from=7.2n to=7.7n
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

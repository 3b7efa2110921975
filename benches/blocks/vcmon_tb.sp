* ---- vcmon_tb.sp  vcmon thresholds, delay and power -----------------------------------------------
.include build/kit/tt_27C_1v80.spice
.include build/netlists/vcmon.spice

* -- reference driver ------------------------------------------------------------------------------
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends

* div678's output stage stands for the buffer that drives ref_in
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends

Vdd vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 10n 200p 200p {16n-200p} 32n)
Xdck cks ck vdd 0 tb_drv
* ref_in's wire and the PFD and BBPD gates
cw_ref ck 0 9.2f

* -- vc ramp ---------------------------------------------------------------------------------------
* vc is the analog input and is forced, so the thresholds are read against it. The ramp is slow
* (2.5 mV per ck period) through 0.47-0.63 V and 1.04-1.26 V, where the thresholds of all three
* corners lie, and fast elsewhere.
Vvc vc 0 pwl(0 0.4 0.3u 0.4 0.4u 0.47 2.45u 0.63 2.65u 1.04 5.45u 1.26 5.6u 1.3 5.8u 1.3
+ 5.95u 1.26 8.75u 1.04 8.95u 0.63 11.0u 0.47 11.1u 0.4 11.3u 0.4)
Vdda vdda 0 {vdd}
X1 vc ck hi lo vdda 0 vcmon

.control
set num_threads=1

* Largest step 0.1 ns: with 1-2 ns the integrator steps over the start of the latch's regeneration
* and the decisions near a threshold come out wrong.
tran 1n 11.3u 0 0.1n
set ms = ( tck0 t_hi t_lo th_hi_up th_hi_dn th_lo_up th_lo_dn th_hi_up_l th_lo_up_l vdd_v pavg hi_at_lo lo_at_lo hi_at_hi lo_at_hi hi_end lo_end )
foreach m $ms
  let $m = -1e30
end
meas tran vdd_v avg v(vdd) from=0.3u to=11.2u
let vh = 0.5*vdd_v
* hi rises on the up ramp, falls on the down ramp; lo falls on the up ramp, rises on the down ramp
* windows: up ramp 0.3-5.6 us, down ramp 5.8-11.1 us (the latches' power-up state is not used)
meas tran th_hi_up find v(vc) when v(hi)=vh rise=1 td=0.3u
meas tran th_hi_dn find v(vc) when v(hi)=vh fall=1 td=5.8u
meas tran th_lo_up find v(vc) when v(lo)=vh fall=1 td=0.3u
meas tran th_lo_dn find v(vc) when v(lo)=vh rise=1 td=5.8u
* last transitions too: a comparator that chatters near its threshold shows first != last
meas tran th_hi_up_l find v(vc) when v(hi)=vh rise=last td=0.3u
meas tran th_lo_up_l find v(vc) when v(lo)=vh fall=last td=0.3u
* each output must sit at its level at the ramp ends: 0.4 V (lo = 1, hi = 0) and 1.3 V (hi = 1, lo = 0)
meas tran hi_at_lo find v(hi) at=0.28u
meas tran lo_at_lo find v(lo) at=0.28u
meas tran hi_at_hi find v(hi) at=5.78u
meas tran lo_at_hi find v(lo) at=5.78u
meas tran hi_end find v(hi) at=11.28u
meas tran lo_end find v(lo) at=11.28u
meas tran pavg avg i(vdda) from=0.3u to=11.2u
* output delay after the ck edge (ck crosses vdd/2 at tck0 + k 32 ns)
meas tran t_hi when v(hi)=vh rise=1 td=0.3u
meas tran t_lo when v(lo)=vh rise=1 td=5.8u
* the first ck edge at the pin (the ideal source crosses vdd/2 at 10.1 ns; the driver adds its delay)
meas tran tck0 when v(ck)=vh rise=1
let ok = 1
foreach m $ms
  if $m lt -1e29
    echo failed meas: $m
    let ok = 0
  end
end
if hi_at_lo gt vh
  let ok = 0
end
if lo_at_lo lt vh
  let ok = 0
end
if hi_at_hi lt vh
  let ok = 0
end
if lo_at_hi gt vh
  let ok = 0
end
if hi_end gt vh
  let ok = 0
end
if lo_end lt vh
  let ok = 0
end
* a missing transition leaves the threshold at the sentinel, caught above
let th_hi = (th_hi_up+th_hi_dn)/2
let th_lo = (th_lo_up+th_lo_dn)/2
let err_hi_mv = 1e3*(th_hi-1.15)
let err_lo_mv = 1e3*(th_lo-0.55)
let p_uw = -1e6*pavg*vdd_v
let d_hi = 1e12*(t_hi-tck0-32e-9*floor((t_hi-tck0)/32e-9))
let d_lo = 1e12*(t_lo-tck0-32e-9*floor((t_lo-tck0)/32e-9))
let chatter_hi = 1e3*abs(th_hi_up_l-th_hi_up)
let chatter_lo = 1e3*abs(th_lo_up_l-th_lo_up)
* budget: each threshold within +-30 mV of 0.55 / 1.15 V, both ramp directions
let pass = ok
foreach m th_hi_up th_hi_dn
  let dd = abs($m - 1.15)
  if dd gt 0.030
    let pass = 0
  end
end
foreach m th_lo_up th_lo_dn
  let dd = abs($m - 0.55)
  if dd gt 0.030
    let pass = 0
  end
end
echo vcmon_meas_ok = $&ok
echo vcmon_pass = $&pass
echo vcmon_th_hi_up_v = $&th_hi_up
echo vcmon_th_hi_down_v = $&th_hi_dn
echo vcmon_th_lo_up_v = $&th_lo_up
echo vcmon_th_lo_down_v = $&th_lo_dn
echo vcmon_th_hi_v = $&th_hi
echo vcmon_th_lo_v = $&th_lo
echo vcmon_th_hi_err_mv = $&err_hi_mv
echo vcmon_th_lo_err_mv = $&err_lo_mv
echo vcmon_chatter_hi_mv = $&chatter_hi
echo vcmon_chatter_lo_mv = $&chatter_lo
echo vcmon_hi_delay_ps = $&d_hi
echo vcmon_lo_delay_ps = $&d_lo
echo vcmon_power_uw = $&p_uw
.endc
.end

* vcmon kick bench: the charge the comparators' inputs put on vc. vc sits on Cp (cp_mim, 2 pF) plus
* its 20 fF wire load, fed through 10 MOhm (20 us, so the source does not hide the kick), at 0.55,
* 0.85 and 1.15 V (the two thresholds and the lock point). Prints the peak-to-peak ripple of vc over
* four ck periods after 0.2 us, and the mean shift of vc from its source over the last 32 ns.
* Real driver (design review F5): ck (ref_in) from two kit inverters (0.42/0.84 um, then 0.84/1.68 um)
* fed by an ideal 31.25 MHz pulse with 200 ps edges; one driver per copy, each on the ref_in net's
* 6 fF of wire and the PFD's and BBPD's input gates (1.6 fF each).
* Run from /work/main: ngspice -b benches/blocks/vcmon_kick_tb.sp
* Cost, one thread, per corner: about 25 s (see doc/blocks/vcmon.md, Benches and their cost).
.include build/kit/tt_27C_1v80.spice
.include build/netlists/vcmon.spice
.include build/netlists/cp_mim.spice
* kit inverter with the diffusions xschem's kit symbols give (nf = 1)
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends
* two inverters: a small logic buffer (0.42/0.84 um, then 0.84/1.68 um), also the size of div678's
* output stage, which stands for the reference buffer that drives ref_in
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends
Vdd vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 10n 200p 200p {16n-200p} 32n)
Xdck1 cks ck1 vdd 0 tb_drv
cw_ref1 ck1 0 9.2f
Xdck2 cks ck2 vdd 0 tb_drv
cw_ref2 ck2 0 9.2f
Xdck3 cks ck3 vdd 0 tb_drv
cw_ref3 ck3 0 9.2f
Vk1 k1s 0 0.55
Rk1 k1s vk1 10meg
XC1 vk1 0 cp_mim
cw_vk1 vk1 0 20f
X1 vk1 ck1 hi1 lo1 vdd 0 vcmon
Vk2 k2s 0 0.85
Rk2 k2s vk2 10meg
XC2 vk2 0 cp_mim
cw_vk2 vk2 0 20f
X2 vk2 ck2 hi2 lo2 vdd 0 vcmon
Vk3 k3s 0 1.15
Rk3 k3s vk3 10meg
XC3 vk3 0 cp_mim
cw_vk3 vk3 0 20f
X3 vk3 ck3 hi3 lo3 vdd 0 vcmon
.ic v(vk1)=0.55 v(vk2)=0.85 v(vk3)=1.15
.control
set num_threads=1
tran 10p 342n 0 0.05n
set ms = ( k1a k1b k2a k2b k3a k3b k1m k2m k3m )
foreach m $ms
  let $m = -1e30
end
meas tran k1a max v(vk1) from=202n to=330n
meas tran k1b min v(vk1) from=202n to=330n
meas tran k2a max v(vk2) from=202n to=330n
meas tran k2b min v(vk2) from=202n to=330n
meas tran k3a max v(vk3) from=202n to=330n
meas tran k3b min v(vk3) from=202n to=330n
meas tran k1m avg v(vk1) from=298n to=330n
meas tran k2m avg v(vk2) from=298n to=330n
meas tran k3m avg v(vk3) from=298n to=330n
let ok = 1
foreach m $ms
  if $m lt -1e29
    echo failed meas: $m
    let ok = 0
  end
end
let kick1 = 1e3*(k1a-k1b)
let kick2 = 1e3*(k2a-k2b)
let kick3 = 1e3*(k3a-k3b)
let kick = kick1
if kick2 gt kick
  let kick = kick2
end
if kick3 gt kick
  let kick = kick3
end
let mean1 = 1e3*(k1m-0.55)
let mean2 = 1e3*(k2m-0.85)
let mean3 = 1e3*(k3m-1.15)
* budget: no more than 1 mV on vc (peak-to-peak ripple from the comparator inputs)
let pass = ok
if kick gt 1
  let pass = 0
end
echo vcmon_kick_meas_ok = $&ok
echo vcmon_kick_pass = $&pass
echo vcmon_kick_pp_at_0v55_mv = $&kick1
echo vcmon_kick_pp_at_0v85_mv = $&kick2
echo vcmon_kick_pp_at_1v15_mv = $&kick3
echo vcmon_kick_pp_max_mv = $&kick
echo vcmon_kick_mean_at_0v55_mv = $&mean1
echo vcmon_kick_mean_at_0v85_mv = $&mean2
echo vcmon_kick_mean_at_1v15_mv = $&mean3
.endc
.end

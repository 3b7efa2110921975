* vcset bench: settling of vc from either rail, hold against +-2 uA, off leakage, power.
* Run from /work/main: ngspice -b benches/blocks/vcset_tb.sp
* Cost, one thread, per corner: about 3 s (see doc/blocks/vcset.md, Benches and their cost).
* vc of each copy carries Cp (cp_mim, 2 pF) and the 20 fF wire load of vc.
* Real driver (design review F5): set (vc_set from the logic) comes from a small logic buffer, two kit
* inverters (0.42/0.84 um, then 0.84/1.68 um) fed by an ideal step, with 4 fF of wire.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/vcset.spice
.include build/netlists/cp_mim.spice
* kit inverter with the diffusions xschem's kit symbols give (nf = 1)
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends
* a small logic buffer: two inverters, 0.42/0.84 um then 0.84/1.68 um
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends

Vdd vdd 0 {vdd}
* the driver's own supply
Vddd vddd 0 {vdd}
* set rises at 20 ns (100 ps edge at the ideal source)
Vset sets 0 pwl(0 0 20n 0 20.1n {vdd})
Xdset sets set vddd 0 tb_drv
cw_set set 0 4f
* supply of the copy that is measured for power
Vdda vdda 0 {vdd}

* copy A: vc starts at 0 V
XA vca set vdda 0 vcset
XCA vca 0 cp_mim
cw_vca vca 0 20f
* copy B: vc starts at vdd
XB vcb set vdd 0 vcset
XCB vcb 0 cp_mim
cw_vcb vcb 0 20f
* copies C, D: 2 uA drawn from / pushed into vc
XC vcc set vdd 0 vcset
XCC vcc 0 cp_mim
cw_vcc vcc 0 20f
IC vcc 0 2u
XD vcd set vdd 0 vcset
XCD vcd 0 cp_mim
cw_vcd vcd 0 20f
ID 0 vcd 2u
* copies E, F: set = 0, vc held at the window edges; the current into vc is the leakage
Vsetoff setoffs 0 0
Xdsetoff setoffs setoff vddd 0 tb_drv
Vdde vdde 0 {vdd}
XE vce setoff vdde 0 vcset
VE vce 0 0.45
XF vcf setoff vdd 0 vcset
VF vcf 0 1.25
.ic v(vca)=0 v(vcb)={vdd} v(vcc)=0.85 v(vcd)=0.85

.control
set num_threads=1
tran 0.2n 600n
* a failed meas keeps an old value: preset each to a sentinel and check it after
foreach m tset t0 t1 vset_a vset_b vload_c vload_d idd_on idd_off ileak_e ileak_f vdd_v
  let $m = -1e30
end
meas tran tset when v(set)={0.9} rise=1
meas tran t0 when v(vca)=0.80 rise=1
meas tran t1 when v(vcb)=0.90 fall=1
meas tran vset_a find v(vca) at=590n
meas tran vset_b find v(vcb) at=590n
meas tran vload_c find v(vcc) at=590n
meas tran vload_d find v(vcd) at=590n
meas tran idd_on avg i(vdda) from=400n to=590n
meas tran idd_off avg i(vdde) from=400n to=590n
meas tran ileak_e avg i(ve) from=400n to=590n
meas tran ileak_f avg i(vf) from=400n to=590n
meas tran vdd_v avg v(vdd) from=400n to=590n
let ok = 1
foreach m tset t0 t1 vset_a vset_b vload_c vload_d idd_on idd_off ileak_e ileak_f vdd_v
  if $m lt -1e29
    echo failed meas: $m
    let ok = 0
  end
end
if t0 lt tset
  let ok = 0
end
if t1 lt tset
  let ok = 0
end
let t_from_0 = (t0-tset)*1e9
let t_from_vdd = (t1-tset)*1e9
let err_c = abs(vload_c-vset_a)
let err_d = abs(vload_d-vset_a)
let hold_err = 1e3*err_c
if err_d gt err_c
  let hold_err = 1e3*err_d
end
let p_on = -1e6*idd_on*vdd_v
let i_off = -1e9*idd_off
let l_e = 1e12*abs(ileak_e)
let l_f = 1e12*abs(ileak_f)
* budgets: within 0.85 V +- 50 mV in 0.3 us from either rail, hold error <= 20 mV at 2 uA,
* negligible leakage (<= 1 nA into vc) and no divider current (<= 0.1 uA) while set = 0
let pass = ok
if t_from_0 gt 300
  let pass = 0
end
if t_from_vdd gt 300
  let pass = 0
end
if hold_err gt 20
  let pass = 0
end
if l_e gt 1000
  let pass = 0
end
if l_f gt 1000
  let pass = 0
end
if i_off gt 100
  let pass = 0
end
echo vcset_meas_ok = $&ok
echo vcset_pass = $&pass
echo vcset_vc_settled_v = $&vset_a
echo vcset_vc_settled_from_vdd_v = $&vset_b
echo vcset_t_from_0_ns = $&t_from_0
echo vcset_t_from_vdd_ns = $&t_from_vdd
echo vcset_vc_load_sink_2ua_v = $&vload_c
echo vcset_vc_load_source_2ua_v = $&vload_d
echo vcset_hold_err_2ua_mv = $&hold_err
echo vcset_power_on_uw = $&p_on
echo vcset_idd_off_na = $&i_off
echo vcset_leak_at_0v45_pa = $&l_e
echo vcset_leak_at_1v25_pa = $&l_f
.endc
.end

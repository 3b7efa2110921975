* pfd_tb: tri-state PFD at 31.25 MHz. Transfer (mean up - dn width) against the ref-fb offset,
* reset pulse, up/dn skew and up/upb crossing at zero offset, rst holding both outputs low.
* Run from the project root: ngspice -b benches/blocks/pfd_tb.sp
* Cost, one thread, per corner: about 1 min (62 s tt; see doc/blocks/pfd.md, Benches and their cost).
* up - dn is the difference of the 50 % pulse widths, mean of two periods.
* Inputs enter through real drivers (design review F5): ref and fb each from two kit inverters
* sized as div678's output stage (0.42/0.84 um, then 0.84/1.68 um), fed by an ideal 31.25 MHz pulse;
* rst from a small logic buffer of the same two sizes. Both detector inputs carry the same 12 fF
* (about the loop's: ref_in 6 fF of wire plus the BBPD's and vcmon's clock gates, fb 12 fF of wire
* plus the BBPD's gate), so the detector's own symmetry is what is measured; the loop's unequal
* ref/fb paths are the path-skew budget's. Offsets are set at the ideal sources; identical drivers
* carry them unchanged to the pins (ref_fb_pin_skew_ps, measured at zero offset, shows it).
* Figures are printed as "name = number"; meas_failures counts measurements that did not resolve.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/pfd.spice

* kit inverter with the diffusions xschem's kit symbols give (nf = 1)
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends
* two inverters: the real previous stage (div678's fbb and fb inverters)
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends

.param tper=32n t0=2n tedge=100p off=0 trst=200n trel=300n
vdd vdd 0 {vdd}
* the drivers' own supply, so that power_uw is the detector's alone
vddd vddd 0 {vdd}
* ideal sources: 31.25 MHz, 50 % duty, 100 ps edges; fb lags ref by off (off > 0: ref leads)
vref refs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
vfb  fbs  0 pulse(0 {vdd} {t0+off} {tedge} {tedge} {tper/2-tedge} {tper})
vrst rsts 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
xdref refs refw vddd 0 tb_drv
xdfb  fbs  fbw  vddd 0 tb_drv
xdrst rsts rst  vddd 0 tb_drv
cw_ref refw 0 12f
cw_fb  fbw  0 12f
* 0 V sources at the pins: the charge the detector itself draws from each input
vmref refw ref 0
vmfb  fbw  fb  0
xdut ref fb rst up upb dn dnb vdd 0 pfd
* pump switch gates (5 fF) and their wire (2 fF) on each output
csw_up  up  0 5f
csw_upb upb 0 5f
csw_dn  dn  0 5f
csw_dnb dnb 0 5f
cw_up  up  0 2f
cw_upb upb 0 2f
cw_dn  dn  0 2f
cw_dnb dnb 0 2f

.option reltol=1e-4
.tran 2p 98n 0 50p

.control
set num_threads=1
let nfail = 0
let tp = 32n
let c2 = 2n + tp - 1n
let c3 = 2n + 2*tp - 1n
* offsets in ps; ref leads for positive values
let offs = vector(17)
compose offs values (-200) (-100) (-50) (-20) (-10) (-5) (-2) 0 2 5 10 20 50 100 200
let diffs = offs * 0
let i = 0
while i lt length(offs)
  let offv = offs[i] * 1e-12
  alterparam off = $&offv
  reset
  run
  let vsup = v(vdd)[0]
  let vh = vsup / 2
  * pulse widths at half supply, cycles 2 and 3 (cycle 1 leaves the power-up state)
  let wu2 = 1e9
  let wd2 = 1e9
  let wu3 = 1e9
  let wd3 = 1e9
  meas tran wu2 trig v(up) val=$&vh td=$&c2 rise=1 targ v(up) val=$&vh td=$&c2 fall=1
  meas tran wd2 trig v(dn) val=$&vh td=$&c2 rise=1 targ v(dn) val=$&vh td=$&c2 fall=1
  meas tran wu3 trig v(up) val=$&vh td=$&c3 rise=1 targ v(up) val=$&vh td=$&c3 fall=1
  meas tran wd3 trig v(dn) val=$&vh td=$&c3 rise=1 targ v(dn) val=$&vh td=$&c3 fall=1
  if (wu2 gt 1e8) or (wd2 gt 1e8) or (wu3 gt 1e8) or (wd3 gt 1e8)
    let nfail = nfail + 1
  end
  let dps = (wu2 + wu3 - wd2 - wd3) / 2 * 1e12
  let diffs[i] = dps
  let oi = offs[i]
  let oa = abs(oi)
  if oi lt 0
    echo "updn_diff_ps_off_m$&oa = $&dps"
  else
    echo "updn_diff_ps_off_p$&oa = $&dps"
  end
  if offs[i] = 0
    * zero offset: reset pulse (both on), skew, crossings, input load
    let wup = 1e9
    let wdn = 1e9
    let tur = 1e9
    let tdr = 1e9
    let tuf = 1e9
    let tdf = 1e9
    let tubf = 1e9
    let tdbf = 1e9
    let tx1 = 1e9
    let tx2 = 1e9
    let rsw = 1e9
    let qref = 1e9
    let qfb = 1e9
    let idd = 1e9
    meas tran idd avg i(vdd) from=$&c2 to=$&c3
    meas tran wup trig v(up) val=$&vh td=$&c2 rise=1 targ v(up) val=$&vh td=$&c2 fall=1
    meas tran wdn trig v(dn) val=$&vh td=$&c2 rise=1 targ v(dn) val=$&vh td=$&c2 fall=1
    let tre = 1e9
    meas tran tre when v(ref)=$&vh td=$&c2 rise=1
    meas tran tur when v(up)=$&vh td=$&c2 rise=1
    meas tran tdr when v(dn)=$&vh td=$&c2 rise=1
    meas tran tuf when v(up)=$&vh td=$&c2 fall=1
    meas tran tdf when v(dn)=$&vh td=$&c2 fall=1
    meas tran tubf when v(upb)=$&vh td=$&c2 fall=1
    meas tran tdbf when v(dnb)=$&vh td=$&c2 fall=1
    meas tran tx1 when v(up)=v(upb) td=$&c2 cross=1
    meas tran tx2 when v(up)=v(upb) td=$&c2 cross=2
    meas tran rsw trig v(xdut.rs) val=$&vh td=$&c2 fall=1 targ v(xdut.rs) val=$&vh td=$&c2 rise=1
    let e2 = c2 + 1n - 0.2n
    let e2b = c2 + 1n + 0.8n
    meas tran qref integ i(vmref) from=$&e2 to=$&e2b
    meas tran qfb integ i(vmfb) from=$&e2 to=$&e2b
    let tfe = 1e9
    meas tran tfe when v(fb)=$&vh td=$&c2 rise=1
    if (wup gt 1e8) or (wdn gt 1e8) or (tur gt 1e8) or (tdr gt 1e8) or (tuf gt 1e8) or (tdf gt 1e8)
      let nfail = nfail + 1
    end
    if (tubf gt 1e8) or (tdbf gt 1e8) or (tx1 gt 1e8) or (tx2 gt 1e8) or (rsw gt 1e8) or (qref gt 1e8) or (qfb gt 1e8) or (idd gt 1e8) or (tre gt 1e8) or (tfe gt 1e8)
      let nfail = nfail + 1
    end
    let vx1 = 1e9
    let vx2 = 1e9
    meas tran vx1 find v(up) at=$&tx1
    meas tran vx2 find v(up) at=$&tx2
    if (vx1 gt 1e8) or (vx2 gt 1e8)
      let nfail = nfail + 1
    end
    let reset_ps = wup * 1e12
    let reset_dn_ps = wdn * 1e12
    let rs_low_ps = rsw * 1e12
    let skew_rise_ps = abs(tur - tdr) * 1e12
    let skew_fall_ps = abs(tuf - tdf) * 1e12
    let skew_up_upb_ps = abs(tur - tubf) * 1e12
    let skew_dn_dnb_ps = abs(tdr - tdbf) * 1e12
    let qref_fc = qref * 1e15
    let qfb_fc = qfb * 1e15
    let pin_skew_ps = (tfe - tre) * 1e12
    let power_uw = -idd * vsup * 1e6
    let latency_ps = (tur - tre) * 1e12
    echo "power_uw = $&power_uw"
    echo "latency_ps = $&latency_ps"
    echo "reset_ps = $&reset_ps"
    echo "reset_dn_ps = $&reset_dn_ps"
    echo "rs_low_ps = $&rs_low_ps"
    echo "skew_rise_ps = $&skew_rise_ps"
    echo "skew_fall_ps = $&skew_fall_ps"
    echo "skew_up_upb_ps = $&skew_up_upb_ps"
    echo "skew_dn_dnb_ps = $&skew_dn_dnb_ps"
    echo "up_upb_cross_rise_v = $&vx1"
    echo "up_upb_cross_fall_v = $&vx2"
    echo "ref_edge_charge_fc = $&qref_fc"
    echo "fb_edge_charge_fc = $&qfb_fc"
    echo "ref_fb_pin_skew_ps = $&pin_skew_ps"
  end
  let i = i + 1
end

* dead zone: gain (up - dn)/offset for the small offsets, and the worst departure from
* a straight line of slope 1 through the zero-offset point, over the whole sweep
let d0 = 0
let i = 0
while i lt length(offs)
  if offs[i] = 0
    let d0 = diffs[i]
  end
  let i = i + 1
end
let gmin = 1e9
let gmax = -1e9
let resmax = 0
let i = 0
while i lt length(offs)
  let g = (diffs[i] - d0) / (offs[i] + 1e-30)
  if (offs[i] ne 0) and (abs(offs[i]) le 20)
    if g lt gmin
      let gmin = g
    end
    if g gt gmax
      let gmax = g
    end
  end
  let r = abs(diffs[i] - d0 - offs[i])
  if r gt resmax
    let resmax = r
  end
  let i = i + 1
end
echo "updn_diff_at_zero_ps = $&d0"
echo "deadzone_gain_min = $&gmin"
echo "deadzone_gain_max = $&gmax"
echo "transfer_residual_max_ps = $&resmax"

* rst: fb 5 ns late; rst rises 2 ns into the second up pulse and is held for two periods
alterparam off = 5n
alterparam trst = 37n
alterparam trel = 91n
reset
tran 2p 130n 0 50p
let vsup = v(vdd)[0]
let vh = vsup / 2
let upbefore = 1e9
let trr = 1e9
let tuo = 1e9
let umax = 1e9
let dmax = 1e9
let ubmin = 1e9
let dbmin = 1e9
let wrel = 1e9
meas tran upbefore find v(up) at=36.5n
meas tran trr when v(rst)=$&vh rise=1
meas tran tuo when v(up)=$&vh td=36n fall=1
meas tran umax max v(up) from=39n to=91n
meas tran dmax max v(dn) from=39n to=91n
meas tran ubmin min v(upb) from=39n to=91n
meas tran dbmin min v(dnb) from=39n to=91n
meas tran wrel trig v(up) val=$&vh td=92n rise=1 targ v(up) val=$&vh td=92n fall=1
if (upbefore gt 1e8) or (trr gt 1e8) or (tuo gt 1e8) or (umax gt 1e8) or (dmax gt 1e8)
  let nfail = nfail + 1
end
if (ubmin gt 1e8) or (dbmin gt 1e8) or (wrel gt 1e8)
  let nfail = nfail + 1
end
let rst_to_up_low_ps = (tuo - trr) * 1e12
let rst_release_up_ns = wrel * 1e9
echo "rst_up_before_v = $&upbefore"
echo "rst_to_up_low_ps = $&rst_to_up_low_ps"
echo "rst_up_max_v = $&umax"
echo "rst_dn_max_v = $&dmax"
echo "rst_upb_min_v = $&ubmin"
echo "rst_dnb_min_v = $&dbmin"
echo "rst_release_up_ns = $&rst_release_up_ns"
echo "meas_failures = $&nfail"
.endc
.end

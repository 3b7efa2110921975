* bbpd_tb: bang-bang phase detector at 31.25 MHz. For each ref-fb offset, one period at the
* opposite large offset first sets bb to the wrong level, then two periods at the offset under
* test must each set bb to its sign (bb = 1 when fb rises after ref). Prints the decision per
* offset, the measured offset (where bb changes), bb's settled level at +-100 ps and +-2 ns,
* bb's delay from the later edge, and the charge each input draws on its rising edge (equal load).
* Run from the project root: ngspice -b benches/blocks/bbpd_tb.sp
* Cost, one thread, per corner: about 1 min (see doc/blocks/bbpd.md, Benches and their cost).
* Inputs enter through real drivers (design review F5): ref and fb each from two kit inverters
* sized as div678's output stage (0.42/0.84 um, then 0.84/1.68 um), fed by the ideal waveforms below,
* with the same 12 fF on both (wire and the PFD's and vcmon's gates; taken equal so the arbiter's
* own offset is measured). Offsets are set at the ideal sources; identical drivers carry them
* unchanged to the pins (ref_fb_pin_skew_ps at zero offset shows it).
* Figures are printed as "name = number"; meas_failures counts measurements that did not resolve.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/bbpd.spice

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

.param tper=32n t0=5n tedge=100p off=10p pre=-2n
vdd vdd 0 {vdd}
* the drivers' own supply, so that power_uw is the detector's alone
vddd vddd 0 {vdd}
* ideal sources, 31.25 MHz, 50 % duty, 100 ps edges. A common clearing pulse at 0.2 ns first
* (the operating point may leave one side of the edge front end armed).
* ref: three periods from t0
vref refs 0 pwl(0 0 0.2n 0 {0.2n+tedge} {vdd} 1.5n {vdd} {1.5n+tedge} 0
+ {t0} 0 {t0+tedge} {vdd} {t0+tper/2} {vdd} {t0+tper/2+tedge} 0
+ {t0+tper} 0 {t0+tper+tedge} {vdd} {t0+1.5*tper} {vdd} {t0+1.5*tper+tedge} 0
+ {t0+2*tper} 0 {t0+2*tper+tedge} {vdd} {t0+2.5*tper} {vdd} {t0+2.5*tper+tedge} 0)
* fb: the first period offset by pre, the next two by off (positive: fb late)
vfb fbs 0 pwl(0 0 0.2n 0 {0.2n+tedge} {vdd} 1.5n {vdd} {1.5n+tedge} 0
+ {t0+pre} 0 {t0+pre+tedge} {vdd} {t0+pre+tper/2} {vdd} {t0+pre+tper/2+tedge} 0
+ {t0+tper+off} 0 {t0+tper+off+tedge} {vdd} {t0+tper+off+tper/2} {vdd} {t0+tper+off+tper/2+tedge} 0
+ {t0+2*tper+off} 0 {t0+2*tper+off+tedge} {vdd} {t0+2*tper+off+tper/2} {vdd} {t0+2*tper+off+tper/2+tedge} 0)
xdref refs refw vddd 0 tb_drv
xdfb  fbs  fbw  vddd 0 tb_drv
cw_ref refw 0 12f
cw_fb  fbw  0 12f
* 0 V sources at the pins: the charge the detector itself draws from each input
vmref refw ref 0
vmfb  fbw  fb  0
xdut ref fb bb vdd 0 bbpd
* the logic input bb drives (about one gate, 2 fF) and its wire (2 fF)
cin_bb bb 0 2f
cw_bb bb 0 2f

.option reltol=1e-4
.tran 2p 82n 0 50p

.control
set num_threads=1
let nfail = 0
let nwrong = 0
let npre = 0
* offsets in ps, fb late for positive values; 0 is run last and reported apart
compose offs values (-2000) (-100) (-40) (-30) (-20) (-15) (-10) (-5) (-2) (-1) 1 2 5 10 15 20 30 40 100 2000 0
let olo = -1e9
let ohi = 1e9
let i = 0
while i lt length(offs)
  let oi = offs[i]
  let offv = oi * 1e-12
  let prev = -2e-9
  if oi lt 0
    let prev = 2e-9
  end
  alterparam off = $&offv
  alterparam pre = $&prev
  reset
  run
  let vsup = v(vdd)[0]
  * bb after the preset period and after each period under test (10 ns after the ref edge)
  let b1 = 1e9
  let b2 = 1e9
  let b3 = 1e9
  meas tran b1 find v(bb) at=34n
  meas tran b2 find v(bb) at=47n
  meas tran b3 find v(bb) at=79n
  if (b1 gt 1e8) or (b2 gt 1e8) or (b3 gt 1e8)
    let nfail = nfail + 1
  end
  let d1 = b1 gt vsup / 2
  let d2 = b2 gt vsup / 2
  let d3 = b3 gt vsup / 2
  let oa = abs(oi)
  if oi ne 0
    * the preset period must have set the opposite level
    if d1 eq (oi gt 0)
      let npre = npre + 1
    end
    if (d2 ne (oi gt 0)) or (d3 ne (oi gt 0))
      let nwrong = nwrong + 1
    end
    if (d2 eq 0) and (d3 eq 0) and (oi gt olo)
      let olo = oi
    end
    if (d2 eq 1) and (d3 eq 1) and (oi lt ohi)
      let ohi = oi
    end
    if oi lt 0
      echo "bb_decision_off_m$&oa = $&d3"
    else
      echo "bb_decision_off_p$&oa = $&d3"
    end
  else
    * zero offset: a perfectly symmetric circuit may not decide; bb then holds (preset: 0)
    echo "bb_decision_off_p0 = $&d3"
  end
  if oa ge 100
    if oi lt 0
      echo "bb_v_off_m$&oa = $&b3"
    else
      echo "bb_v_off_p$&oa = $&b3"
    end
  end
  if oa eq 100
    * bb's delay from the later of the two rising edges of the second period (vh crossings)
    let vh = vsup / 2
    let tbb = 1e9
    if oi gt 0
      meas tran tbb trig v(fb) val=$&vh td=36n rise=1 targ v(bb) val=$&vh td=36n rise=1
    else
      meas tran tbb trig v(ref) val=$&vh td=36n rise=1 targ v(bb) val=$&vh td=36n fall=1
    end
    if tbb gt 1e8
      let nfail = nfail + 1
    end
    let tbb_ps = tbb * 1e12
    if oi gt 0
      echo "bb_rise_delay_ps = $&tbb_ps"
    else
      echo "bb_fall_delay_ps = $&tbb_ps"
    end
  end
  if oi eq 0
    * input load: charge drawn by ref and by fb on their (simultaneous) rising edges
    let qref = 1e9
    let qfb = 1e9
    let idd = 1e9
    meas tran idd avg i(vdd) from=36n to=68n
    meas tran qref integ i(vmref) from=36.8n to=38n
    meas tran qfb integ i(vmfb) from=36.8n to=38n
    let vh = vsup / 2
    let tre = 1e9
    let tfe = 1e9
    meas tran tre when v(ref)=$&vh td=36n rise=1
    meas tran tfe when v(fb)=$&vh td=36n rise=1
    if (qref gt 1e8) or (qfb gt 1e8) or (idd gt 1e8) or (tre gt 1e8) or (tfe gt 1e8)
      let nfail = nfail + 1
    end
    let qref_fc = qref * 1e15
    let qfb_fc = qfb * 1e15
    let pin_skew_ps = (tfe - tre) * 1e12
    let power_uw = -idd * vsup * 1e6
    echo "power_uw = $&power_uw"
    echo "ref_edge_charge_fc = $&qref_fc"
    echo "fb_edge_charge_fc = $&qfb_fc"
    echo "ref_fb_pin_skew_ps = $&pin_skew_ps"
  end
  let i = i + 1
end
* offset: midway between the latest offset still read as "fb early" and the earliest read as
* "fb late"; with no wrong decision it lies between -1 and +1 ps
let offset_ps = (olo + ohi) / 2
let offset_abs_ps = abs(offset_ps)
let window_ps = ohi - olo
echo "bbpd_offset_ps = $&offset_ps"
echo "bbpd_offset_abs_ps = $&offset_abs_ps"
echo "bbpd_window_ps = $&window_ps"
echo "wrong_decisions = $&nwrong"
echo "preset_failures = $&npre"
echo "meas_failures = $&nfail"
.endc
.end

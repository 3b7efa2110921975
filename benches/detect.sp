* ---- detect.sp  bang-bang flop decision point at the PFD inputs ----------------------------------

* -- drivers ---------------------------------------------------------------------------------------
.subckt detect_nmos d g s wn=0.42
xm d g s 0 sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends detect_nmos
.subckt detect_pmos d g s b wp=0.84
xm d g s b sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends detect_pmos
.subckt detect_inv a y vdd wn=0.42 wp=0.84
xn y a 0 detect_nmos wn={wn}
xp y a vdd vdd detect_pmos wp={wp}
.ends detect_inv

* reference buffer, as the loop benches drive ref_in
.subckt detect_refbuf in out vdd
rs in a 50
x1 a b vdd detect_inv wn=0.5 wp=1.0
x2 b out vdd detect_inv wn=1.0 wp=2.0
.ends detect_refbuf

* div678's last flop gate (NOR with rst low), its loads on q3, and its fbb and fb inverters
.subckt detect_fbbuf in out vdd
rs in a 50
xp1 h a vdd vdd detect_pmos wp=0.84
xp2 q3 0 h vdd detect_pmos wp=0.84
xn1 q3 a 0 detect_nmos wn=0.42
xn2 q3 0 0 detect_nmos wn=0.42
xkeep q3 sf vdd detect_inv wn=0.42 wp=0.42
xnext q3 d0 vdd detect_inv wn=0.84 wp=1.26
cw_q3 q3 0 4f
xfbb q3 fbb vdd detect_inv wn=0.42 wp=0.84
xfb fbb out vdd detect_inv wn=0.84 wp=1.68
.ends detect_fbbuf

* -- supplies and straps ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
vset vc_set 0 {vdd}
vrst pfd_rst 0 0
vr0 r0 0 0
vr1 r1 0 {vdd}

* -- sources ---------------------------------------------------------------------------------------
* Both waveforms are written by the control section at every step.
vrefs refs 0 pwl(0 0 1 0)
vfbs fbs 0 pwl(0 0 1 0)
xdref refs ref_in vdd detect_refbuf
xdfb fbs fb vdd detect_fbbuf

* -- detectors and their loads --------------------------------------------------------------------
xpfd ref_in fb pfd_rst up upb dn dnb vdd 0 pfd
xbbpd ref_in fb bb vdd 0 bbpd
xvcmon vc ref_in vc_hi vc_lo vdd 0 vcmon
xcp up upb dn dnb vc icp r0 r1 en vdd 0 cp
xbias en icp issc ibias 0 0 0 0 vdd vdd 0 bias
xcpmim vc 0 cp_mim
xvcset vc vc_set vdd 0 vcset
cw_ref ref_in 0 6f
cw_fb fb 0 8f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_icp icp 0 2f
* logic input on bb, an hd inv_1 gate
xlogic bb bbn vdd detect_inv wn=0.65 wp=1.0

.nodeset v(xbias.vn)=0.76 v(xbias.vp)=0.53
* trtol=1 holds the pin delays within 0.2 ps of a run at a 2 ps largest step, at a third of
* its cost.
.option reltol=1e-4 trtol=1

.control
set num_threads=1
save v(ref_in) v(fb) v(bb) v(vc) v(xbias.vn)
let vd = @vdd[dc]
let vh = vd/2

* -- timing ----------------------------------------------------------------------------------------
* A common clear (the operating point can leave one side of the flop's front end armed), a preset
* with fb 2 ns early that sets bb low, and the test edges 6 ns after both inputs fell.
let tedge  = 50p
let tclr   = 0.5n
let tclrf  = 2.5n
let tpre   = 4.5n
let tpref  = 6.5n
let tpref2 = 8.5n
let ttest  = 14.5n
let tread  = 18n
let tstop  = 18.5n
let tmax   = 20p
let nstep  = 11

* edge ends
let t1 = tclr + tedge
let t2 = tclrf + tedge
let t3 = tpref + tedge
let t4 = tpref2 + tedge
let t5 = ttest + tedge
let t6 = tpre + tedge

* ref source, the same at every step
alter @vrefs[pwl] = [ 0 0 $&tclr 0 $&t1 $&vd $&tclrf $&vd $&t2 0 $&tpref 0 $&t3 $&vd $&tpref2 $&vd $&t4 0 $&ttest 0 $&t5 $&vd ]

let xlo = 0
let xhi = 0
let dlo = 0
let dhi = 0
let seen0 = 0
let seen1 = 0
let x = 0
let skew = 0
let dpre0 = 0
let k = 0

* -- bisection -------------------------------------------------------------------------------------
* Step 0 runs at zero offset at the sources and gives the drivers' skew, which centres a bracket
* of +-100 ps at the pins; the steps halve it at the sources. The pin delay is read at every step
* because it moves by a few tenths of a picosecond with the other edge's timing.
while k lt nstep
  if k eq 1
    let xlo = -skew - 100p
    let xhi = -skew + 100p
  end
  if k gt 0
    let x = (xlo + xhi)/2
  end

  * fb source, inverted (its driver inverts three times)
  let tf = ttest + x
  let tf2 = tf + tedge
  alter @vfbs[pwl] = [ 0 $&vd $&tclr $&vd $&t1 0 $&tclrf 0 $&t2 $&vd $&tpre $&vd $&t6 0 $&tpref2 0 $&t4 $&vd $&tf $&vd $&tf2 0 ]
  tran 1p $&tstop 0 $&tmax

  * start and preset
  let vn0 = -1
  let vc0 = -1
  let bbpre = -1
  let trefp = -1
  let tfbp = -1
  let tw = ttest - 0.5n
  meas tran vn0 find v(xbias.vn) at=$&tclr
  meas tran vc0 find v(vc) at=$&tw
  meas tran bbpre find v(bb) at=$&tw
  meas tran trefp when v(ref_in)=$&vh rise=1 td=$&tclrf
  meas tran tfbp when v(fb)=$&vh rise=1 td=$&tclrf
  if (vn0 lt 0.3) or (vc0 lt 0.6) or (vc0 gt 1.1)
    echo "ERROR detect: operating point off (bias vn $&vn0 V, vc $&vc0 V)"
    quit 1
  end
  if (trefp lt tpref) or (tfbp lt tpre)
    echo "ERROR detect: preset edges missing at the pins"
    quit 1
  end
  if (bbpre lt -0.5) or (bbpre gt vh)
    echo "ERROR detect: the preset left bb at $&bbpre V"
    quit 1
  end
  let dpre = tfbp - trefp
  if k eq 0
    let dpre0 = dpre
  end
  * The preset runs before any source differs, so it repeats to the femtosecond unless the
  * mismatch sample changed between steps.
  if abs(dpre - dpre0) gt 10f
    echo "ERROR detect: preset skew moved between steps ($&dpre0, $&dpre s)"
    quit 1
  end

  * test edges and decision
  let tref = -1
  let tfb = -1
  let bv = -1
  let tw = ttest - 1n
  meas tran tref when v(ref_in)=$&vh rise=1 td=$&tw
  meas tran tfb when v(fb)=$&vh rise=1 td=$&tw
  meas tran bv find v(bb) at=$&tread
  if (tref lt tw) or (tfb lt tw)
    echo "ERROR detect: test edges missing at the pins"
    quit 1
  end
  if bv lt -0.5
    echo "ERROR detect: bb not read"
    quit 1
  end
  if (bv gt 0.1*vd) and (bv lt 0.9*vd)
    echo "ERROR detect: bb undecided at $&bv V, 3.5 ns after the test edges"
    quit 1
  end
  let d = tfb - tref
  let late = bv gt vh
  let dps = d*1e12
  echo "detect step $&k: fb - ref $&dps ps, bb $&bv V"
  if k eq 0
    let skew = d
  else
    if late
      let xhi = x
      let dhi = d
      let seen1 = 1
    else
      let xlo = x
      let dlo = d
      let seen0 = 1
    end
  end
  let k = k + 1
end

* -- result ----------------------------------------------------------------------------------------
if (seen0 eq 0) or (seen1 eq 0)
  echo "ERROR detect: bb did not change within +-100 ps at the pins"
  quit 1
end
let width = (dhi - dlo)*1e12
if (width le 0) or (width gt 0.5)
  echo "ERROR detect: bracket $&width ps at the pins after $&nstep steps"
  quit 1
end
let off = (dlo + dhi)/2*1e12
let skewps = skew*1e12
echo "offset_ps = $&off"
echo "offset_bracket_ps = $&width"
echo "driver_skew_ps = $&skewps"
.endc

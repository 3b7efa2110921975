* friar-clock lock bench: the whole transistor loop (pll_core) alone, every block transistors, N = 32,
* trim at its mid code (512), from a preset band with a 2 ns reference phase error (the specification's
* row lock_typical; tt only). Sign-off deck: signoff adds the models, .temp and the vdd parameter.
* The run, one transient from the operating point (the ring's first node held low there, a kick):
* 1. The bias cell and its output filter start settled, as in a chip powered for milliseconds (the
*    cell's own start-up from a supply ramp is its block bench's, doc/blocks/bias.md); en is tied to
*    the supply. The preset band (param band) is set and vc is held at the preset vcpre, near the
*    band's lock point, by a bench switch (100 Ohm) on vc: no band search. The PFD is held in reset
*    and the pump is off; the sensing circuit runs and shares with the held vc, so Cx is at its
*    steady state at the release (its mirror settles from the operating point with a 25 ns time
*    constant). .nodeset guides the operating point away from the bias core's zero-current solution
*    and .ic holds the sensing circuit's mirror sources at vdd - 0.1 V there (against the kit poly
*    resistor's spurious solution); the deck checks both (sph_start_v, vn_start_v).
* 2. Release at about trel (0.25 us). (From a supply ramp, as this deck ran before, the release had to
*    wait until 0.80 us for the bias cell's start-up; at 0.50 us the sensing current was still
*    settling during the lock and the phase still drifted in the last 16 periods, 966 ppm,
*    doc/failures.md.) The release comes 4 ns before a feedback edge: the preset switch opens, the
*    PFD leaves reset and the pump is enabled; the reference's first edge comes 2 ns before that
*    feedback edge, so the first comparison sees the reference 2 ns ahead (start_offset_ns prints what
*    it saw), as benches/loop.sp does.
* 3. The loop locks; the run ends at tstop.
* Every clock and control input from the bench (ref_in, cp_en, pfd_rst) comes from an ideal source
* through 50 Ohm and two kit inverters (bdrv), powered from their own supply vddb so that power_mw is
* the loop's alone. Static straps (band, trim, ratio, dsm, en, vc_set) are tied to a rail.
* Prints: start_offset_ns; freq_error_ppm (mean output frequency over the last 16 reference periods,
* from 17 feedback edges, against 1.0 GHz); spe_before_trim_ps (|mean fb - ref| at the detector
* inputs over the last 8 periods; spe_signed_ps is fb - ref); power_mw (pll_core's supply over the
* last 16 periods, the buffer driving its 0.5 pF); vc_lock (mean vc over the last 16 periods).
* Writes lock_wave.txt in the run folder (vc and the pump-on integral, for benches/plot_lock.py).
* Each measure is checked: a failed one prints an error and no figure, and the run stops.
* Cost at tt: about 13-14 CPU-min per simulated us (40 ps largest step, KLU): 1.55 us simulated;
* from a supply ramp it ran 2.1 us (28 CPU-min).
.include spice/pll_core.spice
* band 12 is the band nearest 1.0 GHz at tt at vc 0.85 V (979 MHz; band 13 1075 MHz: the ring of
* 5ae8c53, osc bench); vcpre is that band's 1.0 GHz point with the loop's loads (ring search of
* benches/run_b_ring.sp at tt: 0.913 V), near the lock point
.param band=12 vcpre=0.913 trel=0.25u tstop=1.55u
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* ---- bench driver: ideal source through 50 Ohm into two kit inverters (real impedance, real edges)
.subckt bdrv in out vdd vss
rs in a 50
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends bdrv

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* reference: held low until the release, which the run sets
vrefs refs 0 pulse(0 {vdd} 10 50p 50p 15.95n 32n)
xdref refs ref_in vddb 0 bdrv
* pump enable and PFD reset: held until the release (PWL steps set by the run)
vcpen cpens 0 pwl(0 0 10 0)
xdcpen cpens cp_en vddb 0 bdrv
vrst pfdrsts 0 pwl(0 {vdd} 10 {vdd})
xdrst pfdrsts pfd_rst vddb 0 bdrv
* band from the param, N = 32 (r1 r0 = 10), trim 512 (t9), dsm 0, vc_set low (vcset off)
vb0 band0 0 {vdd*bit(band,0)}
vb1 band1 0 {vdd*bit(band,1)}
vb2 band2 0 {vdd*bit(band,2)}
vb3 band3 0 {vdd*bit(band,3)}
xpll ref_in clk_out band0 band1 band2 band3 0 0 0 0 0 0 0 0 0 vdd 0 0 vdd
+ vdd cp_en pfd_rst 0 bb fb ck16 vc_hi vc_lo up dn vdd 0 pll_core
* the clock-tree load: 0.5 pF of kit MIM (15.66 x 15.66 um, 2 fF per um2 with its edge, as outbuf_tb)
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
* vc preset: a bench switch to vcpre, closed until the release
vpre vpre 0 {vcpre}
vprec prec 0 pwl(0 1 10 1)
spre xpll.vc vpre prec 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=100 roff=1e13
* the deck's times for the control section (read as @vptrel[dc], @vptstop[dc])
vptrel ptrel 0 {trel}
rptrel ptrel 0 1meg
vptstop ptstop 0 {tstop}
rptstop ptstop 0 1meg
* phase-error probe (ideal, bench side): integral of (up - dn)/VDD; its rise over one reference
* period is the mean pump-on difference, the phase error in seconds
bpe 0 pe i = (v(up) - v(dn))/{vdd}
cpe pe 0 1
rpe pe 0 1e15
.nodeset v(xpll.xbias.vn)=0.76 v(xpll.xbias.vp)=0.53
.ic v(xpll.xssc.spd)={vdd-0.1} v(xpll.xssc.sph)={vdd-0.1} v(xpll.xssc.spc0)={vdd-0.1}
+ v(xpll.xssc.spc1)={vdd-0.1} v(xpll.xssc.spc2)={vdd-0.1} v(xpll.xssc.spc3)={vdd-0.1}
+ v(xpll.xssc.spc4)={vdd-0.1} v(xpll.xssc.spfa)={vdd-0.1}
.ic v(xpll.xring.n0)=0
.options klu
.tran 40p {tstop} 0 40p
.control
set num_threads=1
save v(fb) v(ref_in) v(vdd) i(vdd) v(xpll.vc) v(pe) v(xpll.xssc.sph) v(xpll.xbias.vn)
let vd0 = @vdd[dc]
set vd = "$&vd0"
let vh0 = vd0/2
set vh = "$&vh0"
let trel = @vptrel[dc]
let tend = @vptstop[dc]
let tstp = trel - 60n
set tstp = "$&tstp"
stop when time = $tstp
run
* ---- the operating point's two known traps: the sensing circuit's mirror source within 0.5 V under
* ---- vdd, the bias core's vn away from zero current
let sph0 = -1
let vn0 = -1
meas tran sph0 find v(xpll.xssc.sph) at=10n
meas tran vn0 find v(xpll.xbias.vn) at=10n
echo "sph_start_v = $&sph0"
echo "vn_start_v = $&vn0"
if (sph0 lt vd0 - 0.5) or (sph0 gt vd0) or (vn0 lt 0.3)
  echo "ERROR lock: a spurious operating point (sph $&sph0 V, vn $&vn0 V)"
  quit 1
end
* ---- release: the feedback period from two edges in the 80 ns before the stop, then the first
* feedback edge after trel; the release 4 ns before it, the reference's first edge 2 ns before it
let tfa = -1
let tfb = -1
let tw = trel - 140n
meas tran tfa when v(fb)=$vh rise=1 td=$&tw
meas tran tfb when v(fb)=$vh rise=2 td=$&tw
if tfa lt 0
  echo "ERROR lock: no feedback edge before the release (fb not running)"
  quit 1
end
if tfb le tfa
  echo "ERROR lock: no second feedback edge before the release"
  quit 1
end
let tfp = tfb - tfa
echo "fb_period_preset_ns = $&tfp"
let tnext = tfb
while tnext lt trel
  let tnext = tnext + tfp
end
let tdr = tnext - 2n
let trl = tnext - 4n
let trl2 = trl + 50p
echo "release_s = $&trl"
alter @vrefs[pulse] = [ 0 $vd $&tdr 50p 50p 15.95n 32n ]
alter @vrst[pwl] = [ 0 $vd $&trl $vd $&trl2 0 ]
alter @vcpen[pwl] = [ 0 0 $&trl 0 $&trl2 $vd ]
alter @vprec[pwl] = [ 0 1 $&trl 1 $&trl2 0 ]
resume
* ---- what the first comparison saw: first feedback edge minus first reference edge after release
let tr0 = -1
let tf0 = -1
meas tran tr0 when v(ref_in)=$vh rise=1 td=$&trl
meas tran tf0 when v(fb)=$vh rise=1 td=$&trl
if tr0 lt 0
  echo "ERROR lock: no reference edge after the release"
  quit 1
end
if tf0 lt 0
  echo "ERROR lock: no feedback edge after the release"
  quit 1
end
let off0 = (tf0 - tr0)*1e9
echo "start_offset_ns = $&off0"
* ---- mean output frequency over the last 16 reference periods, from 17 fb rising edges
let tw = tend - 548n
let tfa = -1
let tfz = -1
meas tran tfa when v(fb)=$vh rise=1 td=$&tw
meas tran tfz when v(fb)=$vh rise=17 td=$&tw
if tfa lt 0
  echo "ERROR lock: no feedback edges in the last 16 periods"
  quit 1
end
if tfz le tfa
  echo "ERROR lock: fewer than 17 feedback edges in the last 16 periods (the loop is not locked)"
  quit 1
end
let fout = 16*32/(tfz - tfa)
let ppm = abs(fout/1e9 - 1)*1e6
echo "fout_hz = $&fout"
* ---- static phase error at the trim's mid code: mean (fb - ref) over the last 8 periods
let tw = tend - 290n
let acc = 0
let k = 1
while k le 8
  let tr = -1
  let tf = -1
  meas tran tr when v(ref_in)=$vh rise=$&k td=$&tw
  meas tran tf when v(fb)=$vh rise=$&k td=$&tw
  if tr lt 0
    echo "ERROR lock: reference edge missing in the last 8 periods"
    quit 1
  end
  if tf lt 0
    echo "ERROR lock: feedback edge missing in the last 8 periods"
    quit 1
  end
  let d = tf - tr
  if d gt 16n
    let d = d - 32n
  end
  if d lt -16n
    let d = d + 32n
  end
  let acc = acc + d
  let k = k + 1
end
let spe = abs(acc/8)*1e12
let spes = acc/8*1e12
* ---- power: pll_core's supply over the last 16 periods; vc over the same
let tp = tend - 512n
let iavg = 1
meas tran iavg avg i(vdd) from=$&tp to=$&tend
if iavg ge 0
  echo "ERROR lock: no supply current measured"
  quit 1
end
let pmw = -iavg*$vd*1e3
let vclock = -1
meas tran vclock avg v(xpll.vc) from=$&tp to=$&tend
if vclock lt 0
  echo "ERROR lock: no vc measured"
  quit 1
end
echo "freq_error_ppm = $&ppm"
echo "spe_signed_ps = $&spes"
echo "spe_before_trim_ps = $&spe"
echo "power_mw = $&pmw"
echo "vc_lock = $&vclock"
* the lock transient for benches/plot_lock.py: vc and the pump-on integral at every time point
wrdata lock_wave.txt v(xpll.vc) v(pe)
.endc
.end

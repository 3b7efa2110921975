* run B, step 3: ten reference periods of the whole transistor loop (pll_core, every block
* transistors), N = 32, started in lock: the band and vc of this corner (benches/run_b_ring.sp), the
* trim found on the held loop itself, the reference at zero offset against fb.
* Template, run by benches/run_b.py, which fills in the parameters, the pump ammeter (PLL_CORE: a
* copy of spice/pll_core.spice with a 0 V source between the pump's output and vc) and the
* waveform file (WAVE).
* Start: from the operating point, the ring's first node held low there (a kick, .ic), the bias
* core guided away from its zero-current solution (.nodeset) and the sensing circuit's mirror
* sources held at vdd - 0.1 V there (.ic, against the kit poly resistor's spurious solution); the
* deck prints sph_start_v and vn_start_v at 10 ns and benches/run_b.py checks them: the bias cell and its filter start settled, as in a chip powered for milliseconds (the
* cell's own start-up from a supply ramp is its block bench's, doc/blocks/bias.md). vc is held at the
* preset by a bench switch (100 Ohm) and the PFD is in reset (no up or dn pulse); the pump is enabled
* from the start, so that its sources have settled before the release (enabled at the release, they
* put about 4 fC into vc over the first three periods and fb drifted 17 ps a period at ss); the
* sensing circuit runs and shares (its mirror settles from the operating point with a 25 ns time
* constant). The trim is taken on this loop, while vc is held and the PFD is in reset, when the
* current into the held vc is the sensing circuit's and the idle pump's leakage: the hold switch's
* current is averaged over 64 ns, the code moved by that current over the LSB (code and LSB from
* benches/run_b_ssc.sp), twice (windows ending 80 ns before tstp and at tstp), and the residual read
* over the 64 ns after tstp. The release follows.
* At that stop the run measures the feedback period and the delay of the reference driver, then
* places the reference so that its edges reach ref_in with the feedback edges, from the first
* feedback edge at least 8 ns after the stop (reference edge 1). The release (switch open, PFD out
* of reset) comes 4 ns before edge 1. Reference edges 1..6 are on time; from edge 7 on the
* reference is advanced 500 ps (a phase step: source rb takes over from ra while both are low).
* The run ends at tend (benches/run_b.py: tstp + 0.44 us, after reference edge 11).
* Every clock and control input from the bench comes from an ideal source through 50 Ohm and two
* kit inverters (bdrv), on their own supply vddb.
* The frequency monitor (the RTL in Icarus through d_cosim) counts this run's ck16 afterwards, in
* benches/run_b_mon.sp, from the edges written here.
* Writes run_b_wave.txt (fb, ref_in, ck, ck16, pump current, supply current, vc, pfd_rst) for
* benches/run_b.py, which computes the figures. Prints hold_i_na_0, hold_i_na_1, hold_i_na_final
* (nA into vc), hold_code_0, hold_code_1, trim_code_loop and the release and alignment times.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ring.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/div678.spice
.include build/netlists/div4_mon.spice
.include build/netlists/pfd.spice
.include build/netlists/bbpd.spice
.include build/netlists/cp.spice
.include build/netlists/bias.spice
.include build/netlists/ssc.spice
.include build/netlists/cp_mim.spice
.include build/netlists/vcset.spice
.include build/netlists/vcmon.spice
.include build/netlists/outbuf.spice
* @@PLL_CORE@@
.param band=13 vcpre=0.7296 code=366 lsb=9n tstp=0.35u tend=0.79u fixed=0 nostep=0
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

.subckt bdrv in out vdd vss
rs in a 50
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends bdrv

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* reference: ra on time, rb 500 ps earlier; rb takes over at tsw (both set at the stop). Until
* then the reference runs at a nominal phase so that the driver's delay can be measured.
vra ra 0 pulse(0 {vdd} 1n 50p 50p 15.95n 32n)
vrb rb 0 pulse(0 {vdd} 1n 50p 50p 15.95n 32n)
vtsw tsw 0 1
rtsw tsw 0 1meg
bref refs 0 v = v(ra) + (v(rb) - v(ra))*u(time - v(tsw))
xdref refs ref_in vddb 0 bdrv
vcpen cpens 0 {vdd}
xdcpen cpens cp_en vddb 0 bdrv
vrst pfdrsts 0 pwl(0 {vdd} 10 {vdd})
xdrst pfdrsts pfd_rst vddb 0 bdrv
vb0 band0 0 {vdd*bit(band,0)}
vb1 band1 0 {vdd*bit(band,1)}
vb2 band2 0 {vdd*bit(band,2)}
vb3 band3 0 {vdd*bit(band,3)}
vt0 t0 0 {vdd*bit(code,0)}
vt1 t1 0 {vdd*bit(code,1)}
vt2 t2 0 {vdd*bit(code,2)}
vt3 t3 0 {vdd*bit(code,3)}
vt4 t4 0 {vdd*bit(code,4)}
vt5 t5 0 {vdd*bit(code,5)}
vt6 t6 0 {vdd*bit(code,6)}
vt7 t7 0 {vdd*bit(code,7)}
vt8 t8 0 {vdd*bit(code,8)}
vt9 t9 0 {vdd*bit(code,9)}
* N = 32 (r1 r0 = 10), dsm 0, en 1, vc_set 0
xpll ref_in clk_out band0 band1 band2 band3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 0 vdd
+ vdd cp_en pfd_rst 0 bb fb ck16 vc_hi vc_lo up dn vdd 0 pll_core
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
* vc preset: a bench switch to vcpre, closed until the release
vpre vpre 0 {vcpre}
vprec prec 0 pwl(0 1 10 1)
spre xpll.vc vpre prec 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=100 roff=1e13
* the deck's times for the control section
vptstp ptstp 0 {tstp}
rptstp ptstp 0 1meg
vplsb plsb 0 {lsb}
rplsb plsb 0 1meg
vpcode pcode 0 {code}
rpcode pcode 0 1meg
* fixed = 1 keeps the code as given; nostep = 1 leaves out the 500 ps step (the long runs of
* benches/lock_corners.py)
vpfixed pfixed 0 {fixed}
rpfixed pfixed 0 1meg
vpnostep pnostep 0 {nostep}
rpnostep pnostep 0 1meg
.nodeset v(xpll.xbias.vn)=0.76 v(xpll.xbias.vp)=0.53
.ic v(xpll.xssc.spd)={vdd-0.1} v(xpll.xssc.sph)={vdd-0.1} v(xpll.xssc.spc0)={vdd-0.1}
+ v(xpll.xssc.spc1)={vdd-0.1} v(xpll.xssc.spc2)={vdd-0.1} v(xpll.xssc.spc3)={vdd-0.1}
+ v(xpll.xssc.spc4)={vdd-0.1} v(xpll.xssc.spfa)={vdd-0.1}
.ic v(xpll.xring.n0)=0
* rshunt: 1 TOhm from every node to ground (at most 1.9 pA a node). At ff_m40C_1v89 the
* operating point of A2 and of run B's loop deck failed every gmin and source step (a singular
* matrix at the vc monitor's comparator tail, xvcmon.th, whose devices are all off at -40 C) and
* fell back to ngspice's transient operating point, which had not ended after an hour; with rshunt
* true gmin stepping converges (doc/failures.md, Loop benches)
.options klu rshunt=1e12
.tran 40p {tend} 0 40p
.control
set num_threads=1
save v(fb) v(ref_in) v(refs) v(xpll.ck) v(xpll.ck4) v(ck16) i(v.xpll.vmcp) i(vdd) v(xpll.vc) v(pfd_rst)
+ i(vpre) v(xpll.xssc.sph) v(xpll.xbias.vn)
let vd0 = @vdd[dc]
set vd = "$&vd0"
let vh = vd0/2
let tstp = @vptstp[dc]
let lsb = @vplsb[dc]
let code = @vpcode[dc]
let fixed = @vpfixed[dc]
let nostep = @vpnostep[dc]
let tm = 64n
* ---- the trim on the loop itself: with vc held and the PFD in reset, the hold switch carries all
* ---- the current into vc (the sensing circuit's, the idle pump's leakage); two corrections of the
* ---- code by that current / LSB
let k = 0
while k lt 2
  let tk = tstp - (1 - k)*(tm + 16n)
  set tks = "$&tk"
  stop when time = $tks
  if k eq 0
    run
    let sph0 = -1
    let vn0 = -1
    meas tran sph0 find v(xpll.xssc.sph) at=10n
    meas tran vn0 find v(xpll.xbias.vn) at=10n
    echo "sph_start_v = $&sph0"
    echo "vn_start_v = $&vn0"
  else
    resume
  end
  let ta = tk - tm
  let ih = 1
  meas tran ih avg i(vpre) from=$&ta to=$&tk
  if ih eq 1
    echo "ERROR run_b_loop: no hold current measured"
    quit 1
  end
  let ihna = ih*1e9
  echo "hold_i_na_$&k = $&ihna"
  echo "hold_code_$&k = $&code"
  let dcode = floor(-ih/lsb + 0.5)
  if fixed gt 0.5
    let dcode = 0
  end
  let code = max(0, min(1023, code + dcode))
  let vb = vd0*(floor(code/1) - 2*floor(code/2))
  alter @vt0[dc] = $&vb
  let vb = vd0*(floor(code/2) - 2*floor(code/4))
  alter @vt1[dc] = $&vb
  let vb = vd0*(floor(code/4) - 2*floor(code/8))
  alter @vt2[dc] = $&vb
  let vb = vd0*(floor(code/8) - 2*floor(code/16))
  alter @vt3[dc] = $&vb
  let vb = vd0*(floor(code/16) - 2*floor(code/32))
  alter @vt4[dc] = $&vb
  let vb = vd0*(floor(code/32) - 2*floor(code/64))
  alter @vt5[dc] = $&vb
  let vb = vd0*(floor(code/64) - 2*floor(code/128))
  alter @vt6[dc] = $&vb
  let vb = vd0*(floor(code/128) - 2*floor(code/256))
  alter @vt7[dc] = $&vb
  let vb = vd0*(floor(code/256) - 2*floor(code/512))
  alter @vt8[dc] = $&vb
  let vb = vd0*(floor(code/512) - 2*floor(code/1024))
  alter @vt9[dc] = $&vb
  let k = k + 1
end
echo "trim_code_loop = $&code"
* ---- the residual current at that code, just before the release
let tk = tstp + tm
set tks = "$&tk"
stop when time = $tks
resume
let ta = tstp
let ih = 1
meas tran ih avg i(vpre) from=$&ta to=$&tk
if ih eq 1
  echo "ERROR run_b_loop: no hold current measured"
  quit 1
end
let ihna = ih*1e9
echo "hold_i_na_final = $&ihna"
let tstp = tk
* ---- feedback period from the last two feedback edges before the stop
let tw = tstp - 70n
let tfa = -1
let tfb = -1
meas tran tfa when v(fb)=$&vh rise=1 td=$&tw
meas tran tfb when v(fb)=$&vh rise=2 td=$&tw
if tfa lt 0
  echo "ERROR run_b_loop: no feedback edge before the stop (fb not running)"
  quit 1
end
if tfb le tfa
  echo "ERROR run_b_loop: no second feedback edge before the stop"
  quit 1
end
let tfp = tfb - tfa
echo "fb_period_preset_s = $&tfp"
* ---- reference driver delay: a source edge (ra at 1 ns + k x 32 ns) to ref_in
let ts0 = tstp - 300n
let tsa = -1
let tra = -1
meas tran tsa when v(refs)=$&vh rise=1 td=$&ts0
meas tran tra when v(ref_in)=$&vh rise=1 td=$&ts0
if tsa lt 0
  echo "ERROR run_b_loop: no reference source edge before the stop"
  quit 1
end
if tra lt tsa
  echo "ERROR run_b_loop: no reference edge at ref_in before the stop"
  quit 1
end
let ddrv = tra - tsa
echo "ref_driver_delay_s = $&ddrv"
* ---- reference edge 1 with the first feedback edge at least 8 ns after the stop; release 4 ns
* ---- before it
let tnext = tfb
while tnext lt tstp + 8n
  let tnext = tnext + tfp
end
let tda = tnext - ddrv
let tdb = tda - 500p
let tswv = tnext + 5*32n + 24n
if nostep gt 0.5
  let tswv = 1
end
let trl = tnext - 4n
let trl2 = trl + 50p
echo "ref_edge1_s = $&tnext"
echo "release_s = $&trl"
echo "phase_step_s = $&tswv"
alter @vra[pulse] = [ 0 $vd $&tda 50p 50p 15.95n 32n ]
alter @vrb[pulse] = [ 0 $vd $&tdb 50p 50p 15.95n 32n ]
alter vtsw dc = $&tswv
alter @vrst[pwl] = [ 0 $vd $&trl $vd $&trl2 0 ]
alter @vprec[pwl] = [ 0 1 $&trl 1 $&trl2 0 ]
resume
wrdata @@WAVE@@ v(fb) v(ref_in) v(xpll.ck) v(ck16) i(v.xpll.vmcp) i(vdd) v(xpll.vc) v(pfd_rst)
echo "run_b_loop_done = 1"
.endc
.end

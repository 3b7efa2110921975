* run A, the settling run of the loop bench (architecture.md "Benches and CI"; review F7, F9, F10).
* Transistor bias, pfd, bbpd, cp, ssc, cp_mim, vcset and vcmon (spice/behav/pll_core_runa.spice)
* around the behavioural ring and dividers fitted by benches/run_a.py (spice/behav/osc_runa.spice),
* N = 32; in A2 the RTL phase-error monitor (rtl/pemon.sv in benches/run_a_ctrl.sv) through d_cosim.
* One template, two decks that run side by side: benches/run_a.py keeps the lines marked *A1* or
* *A2* of the deck it writes, fills in every at-sign token and reads the waveform back (wrdata).
* Each is one transient from the operating point (the bias cell, its filter and vc's park settled
* there, as after the milliseconds a chip has been powered; the bias cell's own start-up is its
* block bench's, doc/blocks/bias.md), with every event timed in advance:
* A1, the acquisition (no XSPICE device; the code's bits are sources at the reset code 512):
*   0 - trel        vc parked by vcset with the sensing circuit's set input high, PFD in reset,
*                   pump off; the ring runs at f0 (its phase is known)
*   trel            release 4 ns before a feedback edge; the reference's edges come 2 ns before the
*                   feedback's at the PFD inputs (both through the same kit inverter pair)
*   trel - tstop    lock at code 512 (the script checks that the before-trim error has settled)
* A2, the stored calibration:
*   0 - trel        the logic's reset; the predicted code written at tload (load); vc held at the
*                   fitted ring's 1 GHz point by a bench switch (100 Ohm, as run B), the sensing
*                   circuit running (set low), PFD in reset, pump off
*   trel            release 4 ns before a feedback edge, the reference at zero offset
*   tstart          the monitor's search around the written code: steps 8, 4, 2, 1, each after
*                   its settling, then one code at a time while its decisions keep their direction
*   search end +18  the wrapper's step_req: the reference advanced by 500 ps (its phase, in its
*                   low half); the run stops at the wrapper's fin, 26 periods later (stop when),
*                   or at tstop, the longest search's end (then the script fails: no step)
* Every clock into a transistor block comes through a kit inverter pair (F5): ref_in from an ideal
* tanh-edged source (about 150 ps from 10 to 90 %, which the pair sharpens; 40 ps edges stopped the
* transient at its first nanosecond from the operating point), ck2, ck4 and fb from the behavioural
* dividers.
* The operating point: a starting guess (.nodeset) keeps the bias cell's core away from its
* zero-current solution; the sensing circuit's mirror sources are held at vdd - 0.1 V through it
* (.ic; guessed only, A1 at ss found the kit poly resistor's spurious solution, sph at -6576 V) and
* free from t = 0, when the mirror's gate line settles with a 25 ns time constant, well before the
* release. The deck prints both nodes at 10 ns (sph_start_v, vn_start_v) and benches/run_a.py fails
* the run when either is off.
* Step control: KLU, largest step @tmax@ s; trtol 7 in both decks (A2: xtrtol, see below).
* Cost: see doc/blocks/run_a.md (minutes of one core per simulated us, per corner).
.include build/kit/tt_27C_1v80.spice
.include build/netlists/bias.spice
.include build/netlists/pfd.spice
.include build/netlists/bbpd.spice
.include build/netlists/cp.spice
.include build/netlists/ssc.spice
.include build/netlists/cp_mim.spice
.include build/netlists/vcset.spice
.include build/netlists/vcmon.spice
.include spice/behav/osc_runa.spice
.include spice/behav/pll_core_runa.spice
vdd vdd 0 {vdd}
* the reference: 31.25 MHz, rising at tr0 + k Tref; in A2 advanced 500 ps when the logic's step_req
* rises (at a falling reference edge: the phase slides by 500 ps within the 50 ps of the dac's edge)
*A1* bref refs 0 v = v(vdd)/2*(1 + tanh(73*sin(2*pi*31.25e6*(time - @tr0@))))
*A2* bref refs 0 v = v(vdd)/2*(1 + tanh(73*sin(2*pi*(31.25e6*(time - @tr0@)
*A2* + + 500e-12*31.25e6*min(1, max(0, v(stepd)/v(vdd)))))))
xrbuf refs ref_in vdd 0 osc_runa_buf
* N = 32: r1 r0 = 10; en follows the supply; dsm 0
* pump enable and PFD reset: released at trel
vcpen cp_en 0 pwl(0 0 @trel@ 0 @trel2@ {vdd})
vrst pfd_rst 0 pwl(0 {vdd} @trel@ {vdd} @trel2@ 0)
* A1: vc parked by vcset (set high) until trel
*A1* vset vc_set 0 pwl(0 {vdd} @trel@ {vdd} @trel2@ 0)
* A2: set low (the sensing circuit runs); vc held at vcpre by a bench switch until trel
*A2* vset vc_set 0 0
*A2* vpre vpre 0 @vcpre@
*A2* vprec prec 0 pwl(0 1 @trel@ 1 @trel2@ 0)
*A2* spre vc vpre prec 0 runa_swpre
*A2* .model runa_swpre sw vt=0.5 vh=0.1 ron=100 roff=1e13
xcore ref_in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 0 vdd vdd cp_en pfd_rst vc_set bb fb ck16 vc_hi vc_lo
+ up dn th vc vdd 0 pll_core_runa f0=@f0@ vl=@vl@ fl=@fl@ k1=@k1@ k2=@k2@ k3=@k3@ xlo=@xlo@ xhi=@xhi@
+ kv=@kv@ trel=@trel@ dr2=@dr2@ df2=@df2@ dr4=@dr4@ df4=@df4@
* ---- A1: the trim code's bits held at the reset code 512 (sources, no XSPICE device)
*A1* @bitsources@
* ---- A2, the logic (d_cosim, Icarus): reset, the stored calibration and the search start
*A2* vrstn rstn 0 pwl(0 0 100n 0 101n {vdd})
*A2* vload load 0 pwl(0 0 @tload@ 0 @tload2@ {vdd})
*A2* vstart start 0 pwl(0 0 @tstart@ 0 @tstart2@ {vdd})
*A2* @lvsources@
*A2* .model runa_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
*A2* .model runa_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
*A2* .model runa_ctrl d_cosim simulation="ivlng" sim_args=["@vvp@"]
*A2* aadc [ref_in bb up dn rstn load start lv9 lv8 lv7 lv6 lv5 lv4 lv3 lv2 lv1 lv0]
*A2* + [d_ref d_bb d_up d_dn d_rstn d_load d_start d_lv9 d_lv8 d_lv7 d_lv6 d_lv5 d_lv4 d_lv3 d_lv2 d_lv1 d_lv0] runa_adc
*A2* actrl [d_ref d_bb d_up d_dn d_rstn d_load d_start d_lv9 d_lv8 d_lv7 d_lv6 d_lv5 d_lv4 d_lv3 d_lv2 d_lv1 d_lv0]
*A2* + [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_busy d_step d_fin] runa_ctrl
*A2* adac [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_busy d_step d_fin]
*A2* + [t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 busy stepd find] runa_dac
.nodeset v(xcore.xbias.vn)=0.76 v(xcore.xbias.vp)=0.53
.ic v(xcore.xssc.spd)={vdd-0.1} v(xcore.xssc.sph)={vdd-0.1} v(xcore.xssc.spc0)={vdd-0.1}
+ v(xcore.xssc.spc1)={vdd-0.1} v(xcore.xssc.spc2)={vdd-0.1} v(xcore.xssc.spc3)={vdd-0.1}
+ v(xcore.xssc.spc4)={vdd-0.1} v(xcore.xssc.spfa)={vdd-0.1}
* rshunt: 1 TOhm from every node to ground (at most 1.9 pA a node). At ff_m40C_1v89 the
* operating point of A2 and of run B's loop deck failed every gmin and source step (a singular
* matrix at the vc monitor's comparator tail, xvcmon.th, whose devices are all off at -40 C) and
* fell back to ngspice's transient operating point, which had not ended after an hour; with rshunt
* true gmin stepping converges (doc/failures.md, Loop benches)
.options klu rshunt=1e12
.tran @tmax@ @tstop@ 0 @tmax@
.control
set num_threads=1
* with XSPICE devices present ngspice lowers trtol from 7 to 1 for the whole circuit (A2); xtrtol
* keeps the 7 of A1 and of the other transistor benches (doc/failures.md, Settling run)
*A2* set xtrtol=7
set wr_singlescale
set wr_vecnames
*A1* save v(xcore.xssc.sph) v(xcore.xbias.vn) v(vc) v(ref_in) v(fb) v(t9) v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd)
*A2* save v(xcore.xssc.sph) v(xcore.xbias.vn) v(vc) v(th) v(ref_in) v(fb) v(up) v(dn) v(busy) v(stepd) v(find) v(t9) v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd)
*A2* stop when v(find) gt 0.8
run
*A1* wrdata @wave@ v(vc) v(ref_in) v(fb) v(t9) v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
*A2* wrdata @wave@ v(vc) v(th) v(ref_in) v(fb) v(up) v(dn) v(busy) v(stepd) v(find) v(t9) v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
let sph0 = -1
let vn0 = -1
meas tran sph0 find v(xcore.xssc.sph) at=10n
meas tran vn0 find v(xcore.xbias.vn) at=10n
echo "sph_start_v = $&sph0"
echo "vn_start_v = $&vn0"
echo "run_a_done = 1"
.endc
.end

# Design failures

Each failure met while designing friar-clock: what was seen, its cause, and the fix. The run that
showed it is named. Block-level failures found on a block's own bench are listed in that block's
note under doc/blocks/ and gathered here.

## Loop benches

- **The behavioural loop never pumped after a band search** (benches/loop.sp on the behavioural
  pll_core, spice/behav/; tt). Seen: up and dn stayed low for the whole lock run and vc sat at the
  sensing circuit's V_eq, 6,000 ppm off. Cause: `destroy all` between the band-search runs and the
  lock run left ngspice's XSPICE event-driven state (the behavioural PFD's flip-flops) dead for the
  next analysis; a run without it pumped. Fix: the bench keeps its values in `set` variables and
  no longer destroys plots; it saves only the vectors it measures, which keeps memory small.
- **The ideal oscillator read about a tenth of its frequency after a two-bit band change**
  (benches/swap.py, stages 1-3, tt). Seen: band 10 counted at 81-589 MHz right after band 12
  (its true 0.85 V frequency is 995 MHz), and the search of stages 2 and 3 kept band 8, where the
  loop still locked but at vc = 1.39 V. The stops fall where they should (checked by printing the
  time of each stop); the cause is not found yet. The transistor ring counts each band correctly
  in the same deck (loop bench, every corner). Open: the swap sequence's stages 2 and 3 ran in the
  wrong band.
- **The transistor loop had no operating point** (benches/loop.sp, first integration, tt). Seen:
  gmin and source stepping failed, then the transient's own operating point ran for minutes.
  Cause: the detectors' latches and the ring have no operating point that ngspice finds reliably
  when all blocks are joined. Fix: the loop bench starts from a supply ramp (uic) and does its band
  search, phase alignment and release inside the one transient, stopping and resuming.
- **The loop bench cost about 15 minutes per simulated microsecond** (first timing runs, tt).
  Cause: about 740 transistors, each step about 20 ms, at a 20 ps largest step. Fix: a 40 ps
  largest step (the loop sets the frequency; the figures are read at edge crossings), KLU, and a
  shorter run: 3.5 us in all, with the release at 0.75 us.

- **The loop bench's first comparison saw the feedback 31 ns ahead, not the reference 2 ns ahead**
  (benches/loop.sp, tt, ss and ff; lock plot of the first full run). Cause: the release came at a
  fixed time, and a feedback edge could fall between the release and the first reference edge, so
  the PFD began with a whole-period dn pulse. Fix: the release is placed 4 ns before a predicted
  feedback edge and the reference 2 ns before it; the bench prints what the first comparison saw
  (start_offset_ns, 1.95 ns at ss in the clean-clone CI run).
- **At ss_125C_1v71 the loop still rang at 3.5 us: 1071 ppm over the last 16 periods** (clean-clone
  CI run of the 3.5 us bench). Cause: the loop is less damped at ss than at tt (vc and the phase
  error ring with a period of about 1.1 us and lose about half each half period, zeta near 0.2,
  where the plan has 0.66); the phase error also settles at 5.3 ns there. Fix for now: the bench
  runs to 4.5 us. Open: the damping at ss is for the fitted model and the peaking row.

- **At ss_125C_1v71 the loop oscillates with a growing amplitude** (clean-clone CI run of the
  4.5 us bench, commit 1b3cd47). Seen: after the release (reference 1.95 ns ahead) vc and the
  phase error swing with a period of about 1.1 us around a phase error near zero, growing from
  2.5 ns to 4 ns; 15,627 ppm over the last 16 periods. The run before it (3.5 us, the ssc's fine-DAC
  feeder resistor at 19.12 um instead of 19.7 um, the old release) settled, lightly damped, at a
  5.3 ns phase error. Cause: not found yet. The loop's damping at ss is already low (zeta near 0.2
  in the run before); at a phase error near zero the pump's up and dn pulses overlap and its gain
  and the sensing circuit's share differ from the offset point, which may leave the loop with no
  damping. Open: lock pending (signoff/pending), for the fitted model.

- **A third of every loop deck was the wait for the bias cell's start-up** (clean-clone CI run of
  f5e2ce6: run A's decks released at 0.80 us, run B held its whole transistor loop to 1.17 us of
  1.54 us, the lock bench released at 0.80 us of 2.1 us; CI took 67 minutes). Cause: each deck
  started from a supply ramp (uic), because the first transistor loop found no operating point
  (the entry above); the bias cell's filtered outputs then keep their start-up state (doc/blocks/
  bias.md) and the sensing circuit's current sat 15 codes off. Fix: the decks start from the
  operating point, with the ring's first node held low there (a kick, .ic), the bias core guided
  away from its zero-current solution (.nodeset) and the sensing circuit's mirror sources held at
  vdd - 0.1 V through it (.ic: with only a starting guess, run A's A1 at ss found the poly
  resistor's spurious solution, sph at -6576 V; each deck now prints sph and vn at 10 ns and the
  scripts fail on either). The reference source's 40 ps tanh edges stopped run A's transient at
  1.35 ns from the operating point ("timestep too small"); they are 150 ps now, and the kit
  inverter pair sharpens them. Releases: A1 0.2 us, A2 0.25 us, run B 0.35 us (trim windows from
  0.206 us), the lock bench 0.25 us; run B's loop deck 0.79 us, the lock bench 1.55 us. The ring
  run alone from the operating point runs 0.26 % slower at a given vc than the ramped ring did at
  1.17 us (tt, vc 0.9145 V: 0.99742 against 1.00001 GHz; build/run/ringop), so run B's preset vc
  moved from 0.9145 to 0.9229 V at tt; the lock bench keeps its 0.913 V preset (2,600 ppm off, which
  the loop pulls in). Runs of the new decks: doc/blocks/run_a.md, doc/blocks/run_b.md.

- **Run A's search from the sensing circuit's own trim walked to its limit** (the loop bench at tt,
  build/run/loop_s3/tt, from the operating point). Seen: A2 wrote 628, the code at which the
  sensing circuit alone puts zero current into vc at run A's lock point (benches/run_b_ssc.sp),
  and the monitor's search walked down to 607, its limit (8 + 4 + 2 + 1 + 6 codes, every decision
  down): spe_run_a_ps 224.8, step_error_pct 26.2 against model_match's 20 %. From the model's 647
  the same search (build/run/runa_s3) had walked down to 629 and stopped (spe 14.5 ps, step error
  8.2 %). Cause: not found; the first decision comes two periods after the release (SETTLE_FIRST),
  when the loop is still leaving its preset. Fix for now: A2 writes the model's code again, as
  before; open in signoff/pending (search_start_tt). Not reproduced since: the same start, 628 at
  tt with the same parameters, now ends at 627 after 2.79 us (build/run/runa_s4/tt_628: 628, 620,
  624, 626, 627; spe 3.6 ps, step error 4.8 %). The run that walked (build/run/loop_s3/tt) had the
  behavioural dividers' 40 ps edges, an unloaded ck16 buffer and no rshunt, all changed since
  (entries below); which of them made the votes read down is not known. search_start_tt is off
  the pending list.

- **At ff the loop bench did not end in 90 minutes** (the project's CI run of 6f213b5,
  ff_m40C_1v89: no figure of run A or run B there, the spec check failed on the time-out; CI 100
  minutes). Seen in the decks' .out files of the clean-clone run of 4eef39e, which ran the same
  decks: the operating point of A2 and of run B's loop deck failed dynamic and true gmin stepping
  and source stepping ("singular matrix: check node xvcmon.th"), and ngspice fell back to its
  transient operating point, which had not ended after an hour; A1, whose vc the vcset divider
  holds, converged by true gmin stepping. Reproduced alone from that run's ff loop deck, with and
  without the sign-off's .spiceinit (scratch runs of 0.2 ns: still in the transient operating
  point after 3 minutes). Cause: at -40 C on fast devices the vc monitor's comparator tail node
  and its latch sit between devices that are all off, so the matrix is nearly singular at the
  operating point. Fix: `.options rshunt=1e12` in benches/run_a.sp and benches/run_b_loop.sp
  (1 TOhm from every node to ground, under 1.9 pA a node against the sensing circuit's 7-14 nA
  LSB): true gmin stepping converges at ff, and at 10 ns the bias core's vn (0.773 V) and the
  sensing circuit's sph (1.802 V) sit where A1's did without it; the bang-bang flop's and the vc
  monitor's latches start in other, equally valid, states. A1 at tt over 0.6 us with and without
  it: 15,151 and 15,152 time points, 3.2 and 3.4 minutes. The loop bench at ff then ran to its
  end in 39 minutes beside tt (`signoff sim signoff/friar_clock.toml loop --corner
  tt_27C_1v80,ff_m40C_1v89`, build/signoff/friar_clock.sim.loop): every loop row met there, the stretch row
  static_phase_error_before_trim missed as at the other corners (7201 ps).

- **Run A's A2 stopped 0.45 ns after the operating point** (two clean-clone CI runs of 282eab1 and
  5d26baf, tt: "timestep too small" on the behavioural divider's ck16 source, b.xcore.xosc.bq16).
  Run alone the same deck ran on; it stopped only under the sign-off's own ngspice settings (its
  .spiceinit through SPICE_USERINIT_DIR: ngbehavior=hsa, numdgt=10 and more), and there a 39 ps
  largest step stopped the same way. Cause: the behavioural dividers' 40 ps tanh edges, too steep
  for the first steps from the operating point (the reference source's had stopped A1 the same way,
  entry above). Fix: every behavioural divider edge is about 150 ps from 10 to 90 % (ew = 3.85 in
  spice/behav/osc_runa.spice), sharpened by the kit inverter pairs; under the sign-off's settings
  the deck then ran on past its start, but the next clean-clone CI run (3d03bdf) stopped A2 at tt
  at 1.517 us on the same source. Its buffer drove nothing: run A has no frequency monitor, so ck16
  was a node with only the buffer's own drains on it. Fix: run A's behavioural ck16 is held low
  (1 kOhm to vss). A transient that stops so now fails run A loudly.

## Gathered from the block notes

Each is told in full, with the run that showed it, in `doc/blocks/CELL.md`.

| cell | failure | cause | fix |
|---|---|---|---|
| ring | f rose 22 % from 0.45 to 0.85 V but 4 % above | starvers in triode beside the inverters | mirror-starved stages fed by a fixed plus a vc current |
| ring | vp fell to 0.22 V, f saturated | pfet_01v8 diode threshold near 1 V at L 0.5 um | lvt diode and mirrors, degenerated lvt input |
| ring | native V-to-I out of its bins, then saturating | nfet_03v3_nvt bins stop at L 0.908 um | lvt input with a resistor |
| ring | band 0 at ff far above 750 MHz | fixed current from an nfet spread 2.75 x over corners | fixed current through a poly resistor (1.5 x) |
| ring | band 15 span 13 % at ss at L 0.3 um | fast bands left the current-limited regime | inverters at L 0.2 um (under the plan's 2 x min) |
| ring | overlap 14/15 at ss 8.4 % | MIM high corner widened the range to 2.9:1 | band unit 1.55 um, starver ratio 13 |
| ring | bench printed plausible figures at one vc for all 48 runs | ngspice string tests and `>` in `let` | numeric loop index, `gt`/`and`, a vc check in every run |
| div4_tspc | ck4 duty 48.0 % at 1 GHz, 44.9 % at 2.6 GHz | TSPC rises two stages after the clock, falls one | resized stages and buffers: 49.9 % |
| div678 | release from reset could load a 1 | master gate forced the master's encoding of a 1 | master gate NAND(m1, rstb) |
| div678 | Johnson counter not self-starting | twisted-ring feedback alone | added term q0b & (q1 \| q2) |
| pfd | offset and unequal gain for the two signs | NAND4 reset gate with ref on top, fb at ground | two mirrored reset stacks |
| pfd | slope 1.15-1.2 near zero | reset gate's Miller load on the output path | reset built from inverter taps |
| pfd | reset 790 ps | an extra delay line not needed | delay line removed: 301-496 ps |
| pfd | early side fell 16 ps late at ss | late side's nodes only at 0.23 V at reset | NAND3 nMOS 2.52 um: 5 ps |
| bbpd | first decision after power-up wrong | operating point left one side armed | clearing pulse in the bench; note for the logic |
| bias | ngspice stopped at ss (Pclm not positive) | L = 20 um PMOS outside the kit's bins | two L = 8 um devices in series |
| bias | start-up stuck on at ff, core at 40 % | sense NMOS too weak against the pull-up | stronger sense, weaker pull-up |
| bias | start-up 0.69 us | kick discharged vp into vn | kick discharges vp to vss: 0.30 us |
| cp | lvt PMOS at L 0.15 um has no model | lvt PMOS bins start at L 0.35 um | L 0.35 um |
| cp | 23-200 nA leak into vc with en = 0 | lvt enable switch leaking through the cascode | regular-Vt switch between source and cascode: 26 pA |
| cp | dump buffer lost saturation above vc 1.05 V | load's Vsg too large | lvt load, L 1 um inputs |
| vcmon | false hysteresis and chatter | 1-2 ns steps skipped the latch's regeneration | 0.1 ns largest step in its benches |
| vcmon | kick 1.02 mV on vc | PMOS input pair's gate charge | PMOS inputs 1/0.3 um: 0.74 mV |

Bench faults met by several blocks: in ngspice's control language `>` and `<` inside `let`, `if`
and `while` are redirections (they wrote stray files and gave wrong values: an `if a > b` tests
`a` alone). Nine block benches still had them when they were gathered (div4_tspc, div678, div4_mon,
outbuf, vcset, vcmon, vcmon_kick, cp_mim, ssc); they now use `gt`, `lt`, `ge`, `le`. Their
measured figures come from `meas` and were not affected; their pass flags and the ssc bench's
flicker corner and settling-G choice were. After the fix every block bench was run again at tt
(all pass flags 1), the eight small ones at ss and ff too (build/run/fixrerun); the ssc bench's ss
and ff figures in its note are from before the fix for the flicker corner and settling G (the
monotonic flag is borne out by its DNL minimum above -1 at every corner).

## Settling run

Run A of the loop bench (`benches/run_a.py`, doc/blocks/run_a.md): the transistor detectors,
pump, sensing circuit and filter around a fitted behavioural ring, the RTL monitor through d_cosim.

- **With d_cosim in the deck, ngspice cut every time step** (first timing run, tt, 0.9 us:
  350 s, about 37,000 steps per simulated us). Cause: any XSPICE device makes ngspice lower
  `trtol` from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices").
  Tried: `set xtrtol=7` (211 s for the same 0.9 us), but then vc fell between pump pulses
  2.3 mV more per 24 ns than with `trtol` 1 at 0.86-0.93 V (about 0.17 uA of extra charge from
  the sensing circuit's sharing; 6-10 mV of vc apart after 100-300 ns). Which of the two is the
  truer one is not settled. The runs of the one-deck run A (tt, ss2) already ran with
  `xtrtol=7` (their decks say "Override trtol to 7"), the note said 1. Kept: `trtol` 7 in both
  decks of the split run (A1 has no XSPICE device at all; A2 sets `xtrtol=7`), the step control
  of the lock bench and of run B's loop deck, so that the three transistor loops are read alike.
  Open: a `trtol` 1 run of A1 against its `trtol` 7 figures.
- **The transistor ring does not hold still for a 0.05 % fit** (ring-only runs of run A, tt, band
  12, vc 0.925 V, 1.5 us). Its frequency creeps up 0.10 % from 0.1 to 1.4 us and is still moving
  at 0.003 % per 100 ns, with vp and vn steady to 0.1 mV; the floating bottom plates of the
  switched-out band capacitors still move then (0.7 mV). The fit run now holds its first point
  300 ns, repeats it at the end and prints the drift (`ring_drift_pct`, 0.064 % at tt, 0.14 % at
  ss) beside the fit's error. Open: for the ring's owner (0.1 % is 3 mV of vc, about 160 ps of
  static phase error, the size of error F7 is about).
- **The model's stored code was 17 (tt) and about 31 (ss) codes short** (run A, first runs in
  build/run/run_a/tt_first and ss_first). The model's ring (fit_ring_tb: rises 5-13 just after a
  kick) puts 1 GHz at vc 0.913 V (tt) and 0.761 V (ss); run A's fit with the loop's loads after
  300 ns of settling puts it at 0.926 V and 0.785 V. At tt the search reached the balance (632 →
  640, 14 ps after trim); at ss it walked to the end of its reach (524 → 545) with fb still
  192 ps late. Cause: the ring's control path settles in about 25 ns after a kick (scratch run,
  tt, band 12, vc 0.95 V, 200 ns: rises 5-13 read 0.48 % above the frequency at 200 ns, the
  periods after 25 ns within 0.05 % of it). Fix: fit_ring_tb reads the 8 periods that start
  30 ns after the kick (f 0.19 % lower in band 0 at 0.75 V, 0.5-0.7 % lower in bands 11-15);
  its cost went from 80 s to 150 s of one core (tt, the two run side by side), model/fit.py's
  whole fit from about 4 to 4.6-4.7 min (276 s ss, 283 s tt: build/run/run_a2/fit_CORNER).
- **The run's fixed timeline ended before the search** (ss_first): pemon now settles 2-24 periods
  before each decision and walks on one code at a time up to six codes, 87-172 periods in all,
  where the timeline had four decisions of 29. Fix: the wrapper (`benches/run_a_ctrl.sv`) raises
  the step 18 periods after the search ends and the stop 38 periods later; the deck stops there
  (`stop when`), with the longest search as its end.
- **The ring fit was 0.41 % off with the lightly starved ring** (run A at tt, build/run/run_a/tt,
  ring of commit 5ae8c53). Cause: that ring follows a vc step with a time constant near 10 ns
  (0.85 → 0.95 V: 70 % of the step in the first 10 ns window, the rest within about 50 ns), and
  the fit read each point 20 ns after its step, some after 0.2 V steps. Fix: the points in rising
  order (steps of about 20 mV), each read 50 ns after its step: 0.0055 % at ss (ss2).
- **fn and zeta of the transistor response came out as the fit's start values** (tt_first:
  1.59 MHz, 0.70). Cause: the least-squares residual was in seconds (1e-10), under the solver's
  tolerances from its first step. Fix: residual in ps; the same response gives 1.22 MHz, 0.56.
- **A 100 ps largest step did not resolve the dividers' 40 ps edges** (split run A, ss, 0.9 µs
  of A2 and the whole A1: build/run/run_a2/smoke and ss against ss40). It cost 0.57 of the 40 ps
  run, but the feedback period read ±40 ps period to period (±2 ps at 40 ps), and A1's end read
  11958 ps and 284 ppm against 12029 ps and 178 ppm. Kept: 40 ps, nearly always the step taken.
- **The stored calibration's search started inside the release transient** (split run A, ss,
  build/run/run_a2/ss40; released at 0.6 µs). Seen: fb 3.9 ns late 0.26 µs after the release,
  settled near −580 ps only by about 2.2 µs; the monitor's first decision (from 0.67 µs) stepped
  up 8 codes, against the settled error, so the walk ended at 947 (written 952) with fb 452 ps
  early and the balance some 18 codes below, out of reach; at tt the same first step came back
  (649 → 657 → 649). Causes: the release came before the bias cell's start-up bypass opens (0.7 µs
  tt, 1.0 µs ss) and the model's 1 GHz point is still 4.9 mV high at ss. Changed: the release at
  0.8 µs, as the lock bench and run B (not yet run at tt and ss). Open: the search's start after
  the release (the product's sequencer waits for the bias; at ss that is after 1.0 µs), and the
  ring's slow creep in the model's ring reading at ss.

## Ring phase noise

Design review F3: the first cut's ring was far over its phase-noise budget. Every figure below is
`model/noise.py` (an estimate: ISF from 48 charge kicks, .noise at 16 points of the cycle) at
ss_125C_1v71 with the ring set to 1 GHz and the loop's loads on ck; jitter with fn 0.96, 1.0 or 1.1 MHz,
ζ 0.6, 10 kHz-15 MHz. "osc" is benches/osc.sp with the candidate netlist (plain ngspice, or
`signoff sim ... osc` for the kept one). Power: ring_tb, band 12 at 0.85 V, tt. Scratch runs in
build/run.

| attempt | change | L(1 MHz) ss | 1/f³ corner | ring jitter | power tt | osc rows |
|---|---|---|---|---|---|---|
| first cut | fixed current (poly resistor) + I_vc in one mirror, 13 × into fully starved stages | −80.3 dBc/Hz | 5.2 MHz | 52.1 ps (fn 0.96) | 1.12 mW | met (README) |
| 1 | plain inverters (W 24/12, L 0.3) unstarved, plus a starved lvt inverter per stage fed by 4.7 × I_vc; no fixed bias current; I_vc ~3×; NMOS diode and starvers L 2 | −96.7 dBc/Hz | 715 kHz | 6.4 ps (fn 1.1) | 3.16 mW at 1063 MHz | ss met (fmin 340, fmax 1372, overlap ≥ 13.6 %); ff band 0 704 MHz at 0.85 V |
| 2 | attempt 1 with the ring's widths and capacitors × 1.4, the diodes' W/L halved (more overdrive, less relative thermal noise) | −97.0 dBc/Hz | 693 kHz | 6.1 ps (fn 1.1) | not measured | met at tt, ss, ff (ss overlap ≥ 17.0 %); Kv/f 0.39 /V at 1 GHz, ss: over the 0.35 budget |
| 3 | attempt 2 with 8 starvers a stage, not 10 (starved share × 0.8: Kv/f 0.30 /V) | −98.0 dBc/Hz | 963 kHz | 5.6 ps (fn 1.1) | 4.07 mW at 979 MHz | met at tt, ss, ff (ss overlap ≥ 14.7 %) |
| 4 (kept) | attempt 3 with the main inverters' NMOS at L 0.45, W 25.5 (2.25 × the gate area at the same drive), the fixed node capacitor removed to keep the band plan | −99.6 dBc/Hz | 693 kHz | 4.9 ps (fn 1.0) | 4.21 mW at 984 MHz | met at tt, ss, ff (ss overlap ≥ 13.6 %) |

- Attempt 3 reached the L(1 MHz) budget only at its edge (−97.99 dBc/Hz) and missed the corner
  (963 kHz). Split into white and 1/f parts at 1 MHz (same run): the bias chain −102.4 white, −107.3
  1/f; the inverters −108.0 white, −102.3 1/f, of which the main NMOS devices −107.3 each and the
  main PMOS −121. So the white floor was the bias chain's and the corner the main NMOS's own flicker
  through the ISF; attempt 4 gave those NMOS 2.25 × the gate area. Attempt 4 (kept: it meets the osc
  rows at every corner) meets L(1 MHz) with −99.6 dBc/Hz and misses the corner, 693 kHz against
  500 kHz: at 1 MHz the inverters' 1/f part is −104.6 and the bias chain's white part −103.9 dBc/Hz.
  Not tried: still more NMOS gate area (about 1.8 × again for the last 2.5 dB; it slows the ring and
  costs power, about 1.8 mW of the 6 mW budget is left at tt); degenerated bias mirrors (they lower
  the white floor, which raises the corner); a lower Kv/f (the ss overlap row limits it).
- Not kept: the starved inverter with regular-Vt devices (Kv/f of band 15 at ss 0.12 /V: no headroom
  at 1.71 V); PMOS-only starving to drop the NMOS diode (Kv/f of band 15 at ss 0.18 /V, overlap 14/15
  at ss 4.7 %, under the row).
- **The ISF came out constant over the cycle** (first runs of model/noise.py, ss). Seen: each node's
  16 kick responses had nearly one value and one sign (mean as large as rms). Cause: the kicks sat at
  fixed fractions of a 1 ns period while the ring ran at 0.98-1.01 GHz and still drifted, so they all
  landed in one part of the cycle. Fix: kick positions by the golden ratio, each kick's true position
  read back from ck's crossings in the kick-free run; ISF mean now a tenth of its rms.
- **The noise run stopped with "ISF run at 987.1 MHz, not 1000"** (model/noise.py, attempt 1, ss).
  Cause: the ring's frequency settles over about 50 ns after a start (1.5-2.6 % at ss), and the vc
  search read rises 8..14. Fix: the vc search reads rises 42..50 of a 62 ns run. The same settling
  makes the osc bench (rises 5..13) read about 2 % fast at ss (doc/blocks/ring.md).
- **The loop's own sources are over their budget** (model/noise.py, first-cut ring, ss, fn 0.96 MHz,
  ζ 0.6; the same with the new ring): the bias cell's noise on the sensing circuit's current gives
  49 ps, the sensing circuit's own 7.3 ps (budget: sensing source 4 ps, pump and bias 3 ps). The bias
  cell's issc output brings 68 pA/√Hz at 10 kHz and 16 pA/√Hz at 1 MHz into the 22 µA Issc at N = 32
  (loop_noise_tb); the sensing circuit passes half of it to Cp, and the loop treats it as pump
  noise of Icp = 9.6 µA, so it reaches the output as N² |H/N|². Open: the bias and sensing-circuit
  blocks (filtering of the issc line, degeneration), not the ring.

## Whole transistor loop

Met while building the lock bench (`benches/lock.sp`) and run B (`benches/run_b.py`); runs in
build/run/runb/ (tt unless named).

- **Run B started from the blocks' operating point was not in lock** (first run B, tt). The bias,
  sensing circuit, pump and Cp were started from their DC operating point at run B's vc (uic with
  `.ic` from an `op` of those blocks with the clocks at rest), to skip the 0.7 us that the sensing
  circuit's mirror needs from a supply ramp. Seen: after the release vc rose 38 mV in 130 ns with the
  pump pulling down, fb drifted 214 ps a period ahead of the reference; with vc held and the pump
  off, the current into vc was -2.1 uA at 60-90 ns and +0.78 uA at 150-400 ns. The sensing circuit
  alone, started from its operating point without uic and clocked by the ring, put -37 to +13 nA
  into vc at the same code. Cause: the uic start (ring, dividers and latches from zero beside
  blocks at their resting operating point) leaves a slow transient in the sensing circuit; not
  traced to a node. Fix: run B starts from a supply ramp and releases at 0.80 us, where the sensing
  circuit's current is within 1 % of its final value (drift 7.6 ps a period at tt, 1.3 at ss).
- **Run B stopped on its own drift check at every corner** (clean-clone CI run of 3c51ac1: fb drifted
  93.5 / 58.3 / 52.9 ps a period at tt / ss / ff against the 20 ps limit, so the loop bench exited 1
  and gave no figure). After the release vc fell 13 mV in about 100 ns at tt: about -395 nA went into
  vc besides the pump. Cause: since the bias cell's outputs are filtered, its start-up bypass opens
  near 0.55 us (tt) and the filter then keeps the output gates where they were; from a supply ramp
  the sensing circuit's current at a code sits about 130 nA (15 codes) below its value from the
  operating point, and it is still settling at 0.8 us (-301 nA at 0.80-0.86 us, -148 nA at
  1.0 us, -133 nA from 1.2 us on: bias, sensing circuit and divider alone from the ramp at code 624,
  3 us, build/run/runb2/ramp.sp). Run B took its trim from the operating point (code 624) and
  released at 0.80 us, into that transient. Fix: the trim is taken on the held loop itself
  (benches/run_b_loop.sp): with vc held and the pump off the hold switch carries only the sensing
  circuit's current; the code is moved twice by that current over the LSB (windows ending at 1.02 and
  1.10 us) and the release follows at about 1.17 us. At tt the code went 625 -> 658 -> 655
  (-300, +25.6, then +1.8 nA), drift 11.3 ps a period; at ss 919 -> 947 -> 943 (-228, +35, +30 nA),
  drift 16.1 ps (build/run/runb2, tt and ss). The run is 0.37 us longer (1.54 us).
- **Run B drifted 16.9 ps a period at ss after the release** (runb3: the trim on the held loop, the
  pump enabled at the release). The pump put +1.2, +2.0 and +0.9 fC into vc over the first three
  periods at near-zero phase error, while the sensing circuit's current was balanced (about 2 nA):
  the pump's sources starting from enable. Fix: the pump is enabled from the start of the hold, the
  PFD held in reset until the release, so the hold switch takes that start and the trim sees the
  idle pump's leakage too (and the monitor's window now starts at the PFD's release). Drift 10.6 /
  7.6 / 7.3 ps a period, spe 40 / 40 / 51 ps at tt / ss / ff (runb4).
- **Starting the ring from its operating point with a kick stopped the loop run at 0.4 ps**
  ("timestep too small" in div4_tspc) with every other node of the analog blocks at its operating
  point under uic. Fix: the ring, dividers and buffer start from zero.
- **The ring's frequency depends on how it started and creeps up for a microsecond** (ring with its
  loads, band 13, tt, 40 ps step). From its operating point with a kick it ran 0.6 % slower than from
  zero at the same vc, and it rose about 0.15 % between 0.1 and 1 us (the switch nodes of the band
  capacitors that are off charge slowly; from the operating point: 1.0013 GHz over periods 30-70,
  1.0029 GHz near 1 us). A search over the first 40 periods would put run B's ring over 1000 ppm off. Fix: the ring search starts as the loop run does (supply ramp, zero state)
  and measures over the loop run's own window (300 periods from 0.80 us).
- **The RTL monitor never counted** (d_cosim with Icarus, first try). Icarus saw no reset edge: the
  bridged inputs start at 0 with no event, so `friar_rstsync` and every register stayed x. Fix: the
  bench pulses the monitor's reset low from 2 to 5 ns.
- **The RTL monitor counted each reference edge twice** (run B, tt: count 19 over 16 ck16 periods,
  the window ending five edges early). Cause: the adc_bridge's band between in_low and in_high gives
  an unknown, and 0 -> x -> 1 is two posedges in Verilog; the loop run's fine time steps land inside
  that band on every edge. Fix: one threshold (in_low = in_high = VDD/2). The monitor also runs
  apart from the loop deck now (benches/run_b_mon.sp replays the loop run's ref_in, ck16 and cp_en
  edges as PWL), so that ngspice keeps its own trtol for the transistor loop (with an XSPICE device
  in the circuit it lowers trtol to 1 unless `set xtrtol`) and a count can be checked again.
- **The RTL monitor counted 18 for 16 at ff** (run B, ff1, W = 8 from the first edge after the
  release). Cause: the count taken at the start comes through the two-flop synchroniser, two
  reference edges late, and so from before the release, where the bench moves the reference's phase
  (58 ns between those two edges instead of 32): the window reached back over the jump. At tt and ss
  the jump happened to fall where it cost nothing. Fix: the start comes on the third reference edge
  after the release and the window is W = 6 (edges 2 to 8): 12 counts at tt, ss and ff.
- **The monitor's count sits on a count boundary by construction.** In lock ck16 rises within a
  nanosecond of the reference edges that sample it, so the window's two ends can each fall either
  side, a count either way (an early tt run read 17 for 16 over W = 8). Not a fault of the
  transistors; the monitor's own window (W up to 2048) makes it 0.05 %.
- **The trim search's try at code 448 read -8.5 uA** (run_b_ssc.sp at vc 0.7295 V, tt, twice), off
  the line that codes 363-512 lie on (9.3 nA a code); the bias had started (issc pin 0.97 V). At vc
  0.746 V the same code read on the line. Cause not found (an operating point of the sensing circuit
  with its clocks at rest that recovers slowly). The secant steps past it; the result is accepted
  only when the zero crossing lies within one code of the best code, measured on both sides.
- **The lock bench at 1.8 us read 713 ppm** (the 16 periods ending at 1.8 us, from the 2.0 us run's
  own waveform, tt): the phase error was still swinging back from its -5.4 ns undershoot. The bench
  runs to 2.0 us (270 ppm, 22 CPU-min).
- **The lock bench at ss starts 10 % slow and locks half a period off.** Its preset (band 13, vc
  0.730 V) is the typical corner's; at ss_125C_1v71 the ring runs at 905 MHz there. The loop pulled
  vc to 1.07 V and locked (55 ppm) with the reference 15.3 ns ahead: the pump's up pulses balance
  the sensing circuit, whose V_eq at mid code is far below 1.07 V. The lock row is typical only;
  make lock-corners records it.

## Sensing circuit

- **Φ1 a runt at the slow corner, so the loop oscillated there (review F1)** (clean-clone CI run of
  the loop bench at ss_125C_1v71, 15,627 ppm; `benches/blocks/ssc_phases_tb.sp` on the first-cut
  generator at ss: Φ1 peak 0.889 V, no time above 90 % of VDD). Cause: Φ1's slot is the quarter
  where ck4 and ck2 are both low, less the divider's d: 766 ps at ss and 1 GHz. The first-cut phase
  generator opened Φ1 only after five minimum standard-Vt inverters and a five-high NAND from the
  ck4 edge; at 1.71 V and 125 °C that took nearly the whole slot, so Cx never shared with vc and the
  loop was a bare capacitor with no damping. The ssc bench hid it by driving ideal, aligned clocks
  (d = 0, 50 ps edges). Fix: the generator rebuilt (doc/blocks/ssc.md, Circuit): the charge gate
  one inverter from ck4; Φ1 four stages after the charge gate closes; Φ2 opened by Φ1's own
  falling gate and closed by ck2 (the divider's d before ck4 rises sets the Φ2 → charge gap); the
  ck2-low slot after Φ2 excluded by a latch rather than a delay race. On the divider's own clocks:
  Φ1 556 ps and Φ2 518 ps above 90 % at ss, full swing; gaps ≥ 93 ps at ff; charge window
  1992–2008 ps. The sensing circuit's benches are now clocked by div4_tspc (F5). Not yet shown: the
  whole loop at ss with the new cell on this bench (the loop bench's run A and run B run it).
- **Bench: a first solution with a quarter of Issc** (`benches/blocks/ssc_tb.sp` on divider
  clocks, ss: V_eq read 0.25 V at N = 24, mid code, in one run, and 0.0004 V at code 0 in another).
  Cause: the transient's first solution put the source node of the fixed half's degeneration
  resistor (sph, the kit's res_xhigh_po) at -6.5 kV; the kit's poly resistor model has voltage
  coefficients (its voltco terms), and far from the answer the equations have a spurious solution with little
  current (the source gave about 4 uA instead of 17 uA), which the run then kept. A plain operating
  point of the same circuit is right, even when started near the bad state. It was first taken for
  the deck's `.ic` on vc beside the forcing source; removing the `.ic` did not cure it. Fix:
  `.nodeset` of the PMOS mirror's degeneration nodes near VDD - 0.1 V, and every forced run checks
  sph and stops the deck when it is below 0.5 V. Other decks that start the sensing circuit from an
  operating point can meet the same solution (a reading far off its code's line is the sign).
- **The model's trim code at ss on the trim's end** (model bench and loop bench at ss_125C_1v71 in
  the clean-clone CI run of f5e2ce6: code 1023 at N = 32 where the transistor loops lock near 947;
  run A's search from 1023 walked to its limit, 1002, and read its spur 1.7 ns off lock). Cause, in
  `benches/blocks/fit_ssc_tb.sp`: the mirror's source nodes were held at vdd - 0.1 V (`.ic`)
  through the operating point, which left the mirror's gate line about 10 mV off its switching
  level, and the current into vc crept for about 100 ns with a 25 ns time constant while the deck
  read periods 2-3 (ss, code 1023, vc 0.96 V: 0.20 uA in period 2 against 0.72 uA settled;
  build/run/sscdrift); and the top code's V_eq was extrapolated from 1.05-1.25 V. Together V_eq read
  about 20 mV low at codes 768 and 1023 at ss. Fix: `.nodeset` starting guesses (the hold only as
  the fallback of a spurious first solution, now caught above and below: one at tt, N = 24, code
  1023, sph -7351 V), levels 0.1 V either side of a guess of V_eq, and five codes a ratio (G0 also
  has a hump of about 10 % near code 800). The model's code at N = 32: 647 / 944 / 291 at tt / ss /
  ff (build/run/fitssc5 with the parameters of that CI run; doc/blocks/model.md).
- **The lock bench at ff did not lock** (make lock-corners, ff_m40C_1v89, the ring of 5ae8c53,
  preset band 13 at 0.730 V). The preset ran the ring at 1.30 GHz; the loop pulled vc
  to 0.38 V, under the control window, where band 13 still runs at 1.18 GHz: 182,451 ppm. Cause:
  the typical corner's preset band is four bands too fast at ff (the nearest there is 9). Open:
  make lock-corners passes no per-corner band; the lock row is typical only.

## Bias noise

The noise budget (`model/noise.py --fn 1.0e6 --zeta 0.6`, N = 32, 10 kHz-15 MHz at 1 GHz) gave
the first-cut bias cell 49.9 ps rms at ss_125C_1v71 (51.7 ps at tt from the loop sources alone),
50.8 ps in all, against the 15 ps row. Cause: issc came straight from the beta multiplier's gate
line; the sensing circuit copies issc about eight times into its source, half of which reaches Cp
continuously. By device (loop sources at ss): MN1 32.6 ps, MP2 21.4, MN2 19.7, R1 16.5, MP1 13.2,
the issc device itself 11.5. The redesign (doc/blocks/bias.md) and what failed on the way, all at
the operating point or with the loop sources unless said:

- **A regular PMOS diode with source degeneration had no headroom.** The kit's pfet_01v8 needs
  1.27 V of Vsg at 1.25 uA per 2/4 um (tt, body at vdd); with 0.4 V on its resistor the diode
  node fell to 0.09 V, MN3 went into triode and the outputs gave 1 % of nominal. Fix: lvt PMOS
  (0.78 V) in their own wells for the diode and the outputs.
- **A PMOS pseudo-resistor (gate at its own node, or an lvt one with its gate at vss) was
  hundreds of GOhm.** vpf then sat where junction leakage put it (0.42 V against vpd 0.30 V at
  tt, 0.075 V against 0.20 V at ss). Fix: NMOS devices in weak inversion whose gate x is one Vgs
  of a wide diode (MNX) above vpd, MNX carrying about 0.1 uA: 16-71 MOhm a device over the corners.
- **A sixteen-device pseudo-resistor left vpf 13-40 mV off vpd at ss.** The diffusions leak
  about 7.5 pA each at 125 C, and the error grows as the square of the chain length; an off
  pull-up PMOS (0.42/0.15 um, Vgs = 0) on vpf leaked into it too. Fix: two devices with more
  resistance each (1.9 mV at ss), and en = 0 reaches vpf through a PMOS (MBYP) whose gate is high
  in operation.
- **The first noise figure was too good: the kit's res_xhigh_po makes no noise in .noise.** With
  xhigh-po source resistors the loop sources gave 2.6 ps at ss; their body is a behavioural
  resistor (r = {...v(t1,t2)...}), which ngspice's noise analysis treats as noiseless, so 4kT/R
  was missing. Fix: res_high_po (a plain model resistor) for every source resistor: 4.45 ps at ss
  in the full budget, RSS's thermal noise the largest part. The sensing circuit's degeneration
  resistors are res_xhigh_po: their thermal noise is absent from jitter_ssc_ps in the same way.
- **The timer released the bypass too soon, then too late.** One 0.42/8 um PMOS into 34 fF
  opened it 0.1-0.2 us after en, before vpd had settled: vpf froze 0.1 V off and issc stayed 3.7 %
  high, recovering with the filter's time constant. Eight such devices in series left t at 0.2 V
  after 1.3 us, and the Ix leg built the same way left x, the pseudo-resistor's gate, at 0.2 V
  (resistor off). Fix: two devices into CT 4/4 um (release 0.6-1 us after en), and Ix from two
  devices into a wide MNX.
- **Ix shifted every output by -2 % at tt.** MNX returns Ix into vpd, so the diode carries 1 %
  less than MN3 (2 % in the first sizing). Fix: output widths and resistor lengths trimmed at tt.

Result (commit 1eaf647, the same netlists otherwise): jitter_bias_ps 4.45 at ss and 5.52 at tt,
jitter_ps 10.30 at ss and 10.48 at tt (noise.py runs above, with `SIGNOFF_NETLIST` on the
project's netlists and this bias cell). Not run: ff noise, mismatch, the whole loop with this cell.

## Integration of the sign-off benches

- **The clock-tree load was about 0.98 pF, not 0.5 pF** (benches/osc.sp, loop.sp, lock.sp,
  run_b_*.sp, read in the decks). Cause: a 22 x 22 um cap_mim_m3_1 at 2 fF/um2 is about 0.97 pF;
  outbuf_tb and run A's ring fit used 15.66 x 15.66 um (0.5 pF). The lock bench's power_mw (9.13 mW
  at tt) and the ring's loaded frequencies were read with twice the load. Fix: every deck's load is
  15.66 x 15.66 um; the lock bench then gave 7.57 mW at tt (2.3 us run, signoff sim).
- **The model's fit read V_eq 0 V at N = 24, codes 0 and 1023** (model bench at tt on the rebuilt
  sensing circuit and bias, signoff sim). Seen: veq_24_0 = -0.0002 V, veq_24_1023 = 0.23 V, the other
  seven points sane. Cause: the operating point put the sensing circuit's mirror source node sph at
  -7351 V, a spurious solution of the kit poly resistor's voltage-dependent model, stable through
  the transient; a `.nodeset` (as ssc_tb has) did not move it, nor did other forced vc levels.
  Fix: benches/blocks/fit_ssc_tb.sp holds the mirror's degeneration nodes at vdd - 0.1 V during the
  operating point (`.ic`, free from t = 0) and checks sph in every run; the noise budget's deck gets
  the `.nodeset` and model/noise.py checks the Issc it reads (10-45 uA).
- **The lock bench's margin fell to 966 ppm at tt** (`make lock`, the bias with its filtered outputs).
  Cause: the release at 0.50 us came before the bias cell's start-up bypass opened (0.51 us at tt)
  and while the sensing circuit's mirrors were still settling, so V_eq and the phase still drifted in
  the last 16 periods. Fix: release at 0.80 us, as run B; the 2.3 us run gave 15.6 ppm, and its phase
  settled by 1.75 us, so the bench ends at 2.1 us.
- **A planted fault of the osc bench left no figure** (ring_band3_label, signoff sim osc at tt on a
  copy). Cause: band k runs for 15 periods of band k - 1, and with the fault band 8 was slower than
  band 7, so the run ended before rise 13 and the deck stopped. Fix: a band slower than the one before
  it is run again over 50 ns (a non-monotonic band code is then measured and judged by the overlap
  row); the deck's measures that may fail on the first try are listed in the bench's may_fail.
- **A planted fault of Cp at half its size did not move the bandwidth row** (cp_mim 22.21 um, model
  bench at tt on a copy: bandwidth 1.04-1.37 MHz, met). Cause: this loop's bandwidth is set mostly by
  Icp Kv / (N G), the sensing conductance, not by Cp (zeta rose to 0.76-0.85). The fault kept is the
  pump's reference diode at half width (Icp about x2: bandwidth 1.68-1.97 MHz at tt from the fit and
  model/loop.py, against 1.02-1.25 MHz clean).

## Logic

- **The trim search ended 221 ps off at ss, N = 28** (the self-test report, tools/selftest.py, on the
  model around the RTL with tests/cases/params_ss.txt; tb/lock_time.py shows the same). The decision
  after the 256-code step (at code 768) came after SETTLE_BIG = 24 periods, while the loop (fn
  0.96 MHz there) still rang from the step; it turned down, the search halved back up from below
  (640 -> 767) and the walk of six codes ended at 773, +221.5 ps, +186 ps still after four retrim
  windows. Fix: SETTLE_BIG 31 periods (the 5-bit counter's top): code 779, +10.9 ps; lock times
  16.96-18.59 us over the three parameter files (the row's limit is 20 us); the logic bench's cases
  pass and the self-test has no failed item (tools/selftest.py, 0 failed).


## Bias start-up

The bias cell's filter bypass opened with vpf 2.8-3.6 mV off its operating point (tt, ss), and
the filter brings it back only in 0.1-0.4 ms, so the loop benches held their loops until the
sensing circuit's trim had taken the offset away. Figures from `benches/blocks/bias_tb.sp`
(20 ns VDD ramp and en edge, gear, reltol 1e-4) or, for the attempts, from a copy of its start-up
transient with the netlist changed by hand, at tt_27C_1v80 unless said; the fix is in
doc/blocks/bias.md.

- **The offset had three causes, not one.** The bypass opened at 0.69 us (tt) with vpd settled
  to 0.01 mV, yet vpf froze 2.8 mV high: (1) tb fell over about 0.2 us as t crept through one
  inverter, and MBY grew resistive while vpd was still falling 5-8 mV, so vpf trailed; (2) the
  pseudo-resistor's middle node ra1 rose to 1.8 V while x came up: MR0/MR1 drew their inversion
  charge from that floating node, which then bled into vpf for microseconds (vpf drifted a
  further 0.45 mV after the opening); (3) vpd and CF settle with about 105 ns (tt) through the
  degenerated diode. Fix: a three-inverter tb (edge of a few ns), MBY2 holding ra1 to vpd during
  the bypass, and the replica below. A slow tb edge with the replica was worse (-0.39 mV at ff:
  vpd still moved during the slow opening).
- **The kit's poly resistor subcircuit ignores mult.** A replica resistor written as RD with
  mult = 4 drew a quarter of the current; vpd fell to 0.13 V with the replica on. Fix: k separate
  resistor instances (RDR0, RDR1).
- **Without Ix in the replica, vpd sat 4.6 mV low** (k = 2; vpf froze there). MNX returns Ix
  (1 % of the diode current) into vpd; with a k-times replica on the node, the diodes' density
  rises by k/(1 + k) of that. Fix: k copies of the Ix pair (MPXC0/MPXC1) into the replica.
- **A switch in MN3R's drain left vpd 0.5 mV high.** The 16 mV across it (W = 4 um, 40 uA) cut
  MN3R's Vds and its current by 0.09 %. Fix: MN3R shares the replica's own node dra with MPDR;
  MSA joins dra to vpd and carries almost nothing once settled.
- **Switching the replica off threw vpd by 47-310 mV and vpf by 0.3-3.3 mV.** With MPDR's gate
  on vpd, dra rising to vdd kicked vpd through MPDR's gate-drain capacitance; x followed vpd
  through MNX, ra1 followed x, and ra1 reached vpf. A gate switch pair MSB/MSBD that overlapped
  shorted vn to ground (vn -26 mV). Fix: MPDR a diode on dra (its gate not on vpd), MSA opens
  first (tbh from a high-threshold inverter, 0.14-0.19 us after tb), th closes MSBD later through
  a slow inverter (MTH2P 0.42/4 um). The core still moves by up to 1.2 mV on vn between 1 and 2 us
  (from t's last rise, as before), which vpd shows and the filter keeps from vpf.
- **A larger replica was slower.** k = 4 and 6 put 32-48 um2 more gate on vn and slowed the
  core's own settling (vn 1.3 mV off at 0.4 us against 0.1 mV); vpd reached 0.2 mV no earlier
  than with k = 2, and later at ss. A current boost of x (eight Ix pairs until an early
  threshold) loaded vp the same way and made it worse.
- **A dummy switch on vpf moved the operating point.** The MBY/MBY2 charge leaves vpf about
  0.15 mV (tt) and 0.2 mV (ff) low. An NMOS dummy (0.42/0.15, gate t2) overshot to +0.24 mV and
  its gate current shifted vpf's operating point by 0.08 mV; a PMOS dummy shifted it by 0.16 mV
  (gate-induced drain leakage with its gate at vdd). Not kept.
- **Open: the bypass still opens 0.98 us after the ramp at ss** (0.68 tt, 0.52 ff; 0.45 us was
  the aim), and at ss vpf keeps 2.3 mV of the operating point's own leakage offset (vpf 2.45 mV
  below vpd at 125 C), which a bypass to vpd cannot give. Result, with the replica (commit
  780af72): vpf within 0.17 / 2.32 / 0.24 mV of its operating point from the opening to 3 us after
  a VDD ramp (tt / ss / ff), 0.14 / 2.32 / 0.18 mV after en; before it 3.26 / 3.96 / 1.68 and
  3.36 / 3.57 / 2.43 mV.

## Evidence and margins

- **Run A's after-trim window read a loop that was still settling** (loop bench at ss). The window
  opened at the search's last decision and read 77.0 ps with 18.3 ps of spread, 1.1 ps a period,
  while one code moves the phase 27 ps. Fix: the window opens 40 periods after the last code change
  and must drift at most 0.3 ps a period (benches/run_a.py), else it opens later or the run fails.
- **Run B's static phase error was the bench's own placement.** Run on to 3.35 us at ss, the
  loop walked from -27.5 ps to -290 ps. Fix: spe_ps comes from run A's settled window, run B
  prints spe_start_ps only, and `make lock-corners` records the whole transistor loop at two fixed
  codes (doc/blocks/run_a.md, section 5).
- **The behavioural ck4 gave the sensing circuit a V_eq 5-13 mV high** (run A at tt against the
  sensing circuit on div4_tspc). Equal delays at VDD/2 are not equal charge windows, because the
  circuit's skewed input inverter switches away from VDD/2 and the edge shapes differ. Fix:
  benches/run_a_cal.sp moves the behavioural ck4's fall until both V_eq agree.
- **fit_ssc_tb's 0.2 V secant read V_eq 4.4 mV under the zero crossing** (tt, code 643), where
  the current into vc bends. Fix: two levels 60 mV apart about the guess, read after the mirror
  has settled.
- **A DAC sweep fed by the bias cell fell into the cell's zero-current state** at 14 of 1024
  codes and cost about 600 Newton iterations a point (benches/blocks/fit_dac_tb.sp, tt). A copy of
  the cell left in the deck unpowered still sent every point at ff into gmin stepping. Fix: the
  swept copy is fed by an ideal source at the bias cell's output current, which fit_misc_tb
  prints (issc_bias_a).
- **The DAC sweep stepped onto the poly resistors' second solution.** The kit's res_xhigh_po has
  a solution with an internal node kV away. At ff, code 111 put RPFB's node spfb at -71.8 kV and
  Issc 17 LSB high, from every start, fresh or swept from either side. Fix: starting guesses on
  every resistor node, each code whose resistor nodes leave the rails solved again, and one that
  lands there again solved with x held 0.1-0.3 mV higher (a few pA of Issc).
- **At ff (-40 C) nearly every DAC point fell back to a transient operating point** (about 5 s a
  point, a 0.1 mV step of x at a fixed code included; a node shunt of 1e8-1e12 Ohm did not help).
  Fix: gmin 1e-11 S in that deck (about 10 pA a junction, under 1 % of an LSB), and the 1024
  codes as eight runs of 128 side by side, 29-35 s each at ff.
- **On the drawn wire loads the phase generator failed at every corner** (ssc_phases_tb with the
  extraction's 9-28 fF a net). Phi widths were 104 / 0 / 280 ps at tt / ss / ff, and at ss a
  second Phi1 opened inside the charge window. Fix: the chain from ck2 to p2 at twice its width,
  467 / 343 / 563 ps with gaps of at least 80 ps.
- **Dummy switches did not bring the charge on Cx under 0.3 fC at every corner.** Half-size
  dummies on p2 and p1x with Phi1's p side widened cut the Phi edges to 0.11 fC at tt and ss, but
  Phi1's opening read -0.82 fC at ff because the n and p channels track differently, and the
  charge gate's edges stayed at -0.23 to -0.67 fC. Not adopted (signoff/pending,
  budget_ssc_switch_charge).
- **Run B's held-loop trim is not the whole loop's balance.** At ss it trims to 967 with the PFD
  in reset, while the whole transistor loop at fixed codes balances at 943 (make lock-corners).
  Not fixed: run B no longer gives the static phase error.

## The drawn cell's bench

- **The cell bench's trim search read -9.5 uA at some codes.** At code 512 at tt the mirror's
  source node sph solved at -7.4 kV (the kit xhigh_po resistor's second solution), the mirror then
  fed almost nothing to Cx, and Phi1 drew about Cx times vc from vc each period. Other codes and
  nodes did the same at ss (spc4 at code 660), and a .nodeset or a 0.2 mV nudge of vhold found
  another false point at the next code. Fix: benches/cpssc.sp holds the nine source nodes at t = 0
  at their values from one checked operating point at the corner's start code, and fails if any
  falls below 1 V. The same codes then give the currents of a clean start within 2 nA.
- **The trim search needed 7 or 8 tries.** A secant step that landed on a bracket's end fell back to
  halving. Fix: the search starts from a bracket 48 codes wide about the corner's code and a step on
  a bracket's end moves one code inside it, so every corner ends in 4 tries of 40 ns.

## The drawn cell, second drawing

Met while drawing `layout/cp_ssc.tcl` again in five parts; each was seen in the part's own Magic
DRC and netgen run or in `signoff run signoff/cp_ssc.toml --only drc,lvs,pex`.

- **The part check lost every straight xhigh_po resistor.** Once Magic had loaded its DRC style,
  extraction treated the resistor bodies as plain nodes. Fix: the check extracts before it runs DRC.
- **A snake from the generator came out as one leg.** The resistor generator reads nf, so passing it
  drew one straight leg. Fix: resistors get no nf.
- **Contacts read back at half their place.** A generator cell saved without `magscale 1 2` is in
  0.01 um units, and the reader assumed 0.005 um. Fix: the reader takes the cell's own scale.
- **The NMOS DAC's resistors extracted as res_generic_po in sign-off.** Magic writes no urpm marker
  for a resistor that sits in a generator subcell, so the GDS held bare poly. Separate legs at
  0.6 um also broke poly.9 (0.48 um to another resistor). Fix: each resistor is one snake, flattened
  into its part, legs set so that the extracted length is the schematic's within 0.7 % (RNIN 14.45 um against 14.35 in the part's extraction).
- **mcon.2 on the reference mirror's gate strip.** The two rows' gate contacts stood 0.19 um apart,
  which reads back from the GDS as too close. Fix: 0.22 um.
- **urpm.1a under the PMOS DAC's resistors.** A lone resistor row's marker is narrower than 1.27 um.
  Fix: the row below runs its head on under it.
- **vc shorted to vss.** The pump's vc wire ran along its vss strap, under the rail's via stack.
  Fix: vc leaves the pump only at its top and bottom crossings.
- **N-well spacing across the gap between the pump and the amplifier.** Fix: one n-well joins them.
- **The extracted cell trimmed 305 codes higher than the schematic** (751 against 446 at tt, 957
  against 635 at ss). The x node carried 12.4 fF of wiring from a track 20 um long to Cx. Fix: Cx
  moved beside Cp, the x track halved; 10.7 fF and 275 codes remain (doc/blocks/cp_ssc.md).
- **The planted fault was not counted.** With Cx never emptied, the bench stopped with an error
  (two codes gave the same current), which is no failed row. Fix: a cell that no code can trim
  writes its spur as 0 dBc, the carrier's level, and the row fails.

## Loop gain at ff, 125 C

- **Peaking 3.42 dB and bandwidth 1.91-2.04 MHz at ff_125C_1v71** (the model bench there, signoff
  sim on 617602e). The pump current was 1.48 times its tt value (10.4 / 12.2 / 13.9 uA), because
  the beta multiplier's current goes as 1/R1² and rises with temperature, while the ring's Kv/f
  was 0.38-0.39 /V and Cp at its low corner. The loop gain Icp·Kv/Cp reached 2.56-2.67 of the
  nominal, and the sensing circuit's damping, set by capacitors, did not follow: zeta 0.36-0.45. At
  ff_m40C_1v89 the low resistor and the cold cancel (icp +3 %), which is why the three corners
  passed.
- **A bias that does not follow R1 was worked through by arithmetic on the fitted loops, not
  built.** At 125 C the fast, low-resistor case has to carry at most 0.84 of tt's pump current
  for 1.5 MHz, and the slow, high-resistor case at least its present current for the jitter row.
  A current that goes as 1/R² splits those two by 1.45, as 1/R by 1.08, so no mix of kit resistors
  (all of them move low together at the low corner) closes it. A switched-capacitor reference
  (I = fref·C·V) would track Cp, but it has no DC operating point: the loop benches start from
  one, and run B's ten periods would open with a pump current still settling.
- **The first pump DAC put icp 9 % high and doubled its supply sensitivity** (bias_tb at tt,
  units of 0.5/2 um, PMOS pair 1/4 um: icp 1.083 uA against 0.995, 7.3 % from 1.71 to 1.89 V
  against 3.5 %). The units sit on gp, 0.3-0.4 V above their diode, and DIBL at L = 2 um gave them
  more current than the diode's copy; MPO sees the supply on its Vsd. Fix: units at 0.5/4 um, the
  PMOS pair at 2/8 um (icp 0.9975 uA at tt, 5.4 %), MOI scaled to 0.995 uA.
- **The fix: icp follows the trim's top five bits** (bca08c2) with the sensing circuit's own
  coarse law, so after trim Icp/Cp follows Cx/Cp and the crystal. With the fit at bca08c2 the
  model gives 1.32 / 1.44 / 1.49 MHz and 1.47 / 1.00 / 0.68 dB at ff_125C_1v71, 1.18 / 1.23 /
  1.35 MHz at ff_125C_1v89, 1.04-1.12 MHz at tt, 1.10-1.20 at ss, 1.03-1.14 at ff_m40C_1v89 and
  0.95-1.01 MHz at ss_m40C_1v71, where the trim ends at 1023 for N = 28 and 32 (model/fit.py at
  each corner, model/loop.py on its parameters).
- **The noise budget counted the sensing circuit at code 512, not at the loop's own code.** Once
  the pump current followed the code, the budget had to take both at one code. At ss, N = 32, the
  loop sits at code 955, where the sensing circuit carries 1.43 times its mid-code current: its
  share is 15.0 ps and the jitter 16.8 ps with the pump DAC (model/noise.py on the fit at bca08c2),
  against 13.9 ps for the budget at code 512 before it. With the loop from before the DAC (fn
  0.97 MHz, zeta 0.66, Icp 9.55 uA) the same spectra give 18.3 ps (rescaled, not run). Not fixed:
  the row jitter stands in signoff/pending (see budget_ssc_noise).
- **A six-unit fixed part for the pump DAC met that jitter but broke the trim search** (32fd2cc).
  The sensing circuit's share falls only as about Icp^-0.75, because the bandwidth grows with Icp,
  so the slow corner's pump current had to rise 1.33 times while the fast, hot corner's stayed:
  icp = 52.9 nA x (6 + t9..t5). The noise budget then read 14.6 ps at ss (the fit at 32fd2cc),
  with 1.49 MHz at ss and ff_125C_1v71, N = 32. But the real-number loop at ss, N = 32, now
  started the full search from code 512 15.6 ns from balance, just under half a reference period,
  and ended at code 513 with the phase there (tools/selftest.py on that fit; 15.1 ns and code 943
  before the DAC). Reverted to the half-fixed law (fdb2684).
- **fit_ssc_tb read V_eq 22 mV high at one point** (tt, N = 32, code 512, on the bias of
  32fd2cc: 0.8455 V where N = 24 and 28 read 0.831 and 0.828). The same point at reltol 1e-4, or at
  1e-3 with a 0 V probe added on issc, read 0.8236; trtol 1, half the largest step and gear kept
  0.845, so the reading follows the Newton tolerance. The model then put the tt trim code at 625
  instead of 653, 29 codes outside run A's search about it. Fix: model/fit.py reads a point that
  leaves both its ratio's curve and the other ratios by 10 mV again at reltol 1e-4 (35 s) and keeps
  the first reading as ssc_veq_first_N_C; of the fits in build/run (six corners, three versions of
  the bias) only that point was flagged.

## CI past its time-out

- **The CI run of 1351759 did not end within CI's 7200 s.** A clean-clone run of 5ee4c03 (the same
  benches, stopped at 81 minutes) showed why. The sign-off ran six benches at once (`-j 6`), and
  the loop benches, the model benches and their fits held all six slots for 45 minutes: the lock
  bench started at minute 50, and the detect bench's 20 samples then ran one at a time, 2.6-3.7
  minutes each, because a sample is one slot. The sampled CPU time (ps every 20 s from minute 10)
  was 575 minutes by minute 81, and the load average stayed 12-31 on 8 cores. A2 at ss took 7.7
  minutes a µs (3.6 in the run of 23ce2bf), and fit_ssc_tb 9.7-14.4 CPU minutes a corner. On an
  idle machine one point of fit_ssc_tb costs 30.3 s of CPU with one run, 32.7 s with eight at once
  and 36.6 s with sixteen: crowding costs some CPU, but not A2's factor of two (the run of 370eaf9
  below gave 8.0-8.1 minutes a µs with far fewer runs at once). The fourth corner of the model rows (ff_125C_1v71) added a model bench to
  the sign-off and one more to the planted fault cp_ref_half.
- **Fix:** the model bench and the loop bench at one corner share the fit decks that give both the
  same figures (model/fit.py, share_dir: the first bench to start runs them). fit_ssc_tb runs as
  one deck a ratio. Each fit runs four decks at once, not eight. The model bench's fit runs at the
  loop bench's priority, since the loop bench waits on it. A run at a lowered priority waits to
  start while the machine already has 8 ngspice processes, for at most 10 minutes in all for each
  bench process (model/spicerun.py). In the clean-clone CI run of 370eaf9 (eight benches at once)
  the shared fits took 10.6-16.6 minutes and the detect samples ran side by side (18:40-19:10),
  but run A's A2 took 8.0-8.1 minutes a simulated µs with the load at 2-14 (48.7 minutes for 6.03 µs
  at ss, 61.7 for 7.67 µs at tt; 3.6-5.3 in the run of 23ce2bf, before the pump DAC), and the loop
  bench at ff ran past its 90-minute time-out, as did three detect samples past their 5 minutes. The
  time-outs are now 120 and 12 minutes, and the sign-off
  runs six benches at once again, so that the loop benches' fits start beside three osc runs, not
  beside four model fits. Why A2 costs twice as much a µs has not been traced (budget_ci_time).
- **Still open:** the clean-clone CI run of a62e646 (those settings) passed, but in 130.8 minutes,
  over CI's 7200 s: the loop bench at ff took 107.6 minutes, its A2 90.0 minutes for 7.12 µs (12.6
  a µs; 9.7-9.8 at tt and ss), and the planted faults 18.0 minutes after the spec check. That
  run's A2 deck at ff, run again by `ngspice -b` with nothing else but a copy of itself beside it,
  took 49.9 minutes, and 48.3 with the bias cell before the pump DAC (1277e17's bias.sch in the same
  deck): 8.3 and 8.0 minutes a µs, so the DAC adds about 3 % and is not the cause of A2's higher
  cost. Both reruns stopped at 6.03 µs, where the CI run's A2 went on to 7.12 µs after convergence
  failures ("Too many iterations without convergence") and read a slightly different sensing
  phase at 10 ns (1.8054 against 1.8057 V): the same deck does not repeat exactly, not traced. The
  same first 0.3 µs cost 7.3 and 9.8 minutes a µs in two reruns an hour apart.

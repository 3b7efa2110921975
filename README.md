# friar-clock

friar-clock is an integer-N clock generator IP for a system-on-chip, in SKY130: a 31.25 MHz crystal
reference in, 750, 875 or 1000 MHz out (N = 24, 28, 32), on 1.8 V ± 5 % from −40 to 125 °C, except
with slow devices and high resistors and capacitors at −40 °C and 1.71 V, where the trim runs out at
N = 28 and 32 and the real-number loop at N = 28 did not lock (`signoff/pending`,
crossing_ss_m40_lock). Its loop filter is a single 2 pF MIM capacitor with no resistor; the loop is
damped by a signal sensing circuit, an inner switched-capacitor loop clocked by the oscillator
divided by four, which charges a small capacitor Cx with a current for two oscillator periods and
shares it with the filter, so that a rising frequency pulls the control voltage back (*An Ultra
Small Size Phase Locked Loop with a Signal Sensing Circuit*, section 2.3). Every other block is
plain: a tri-state NAND phase-frequency detector, a cascoded current-steering pump, a three-stage
lightly starved ring with a 4-bit band, TSPC and static dividers, a beta-multiplier bias with
filtered outputs (the pump's current scaled by the trim's top five bits, so that after trim it
follows Cx and the crystal), an output buffer into a clock-tree load, a bang-bang flop for the
phase-error monitor and two comparators watching the control voltage.
The control logic (SystemVerilog, `rtl/`) starts the loop, searches the band, detects lock and its
loss, trims the sensing current from the bang-bang flop, watches the reference and the frequency,
and reports its health over APB. Real-number models fitted to the transistor blocks at each corner
close the loop around that logic (`model/`). The analog blocks are xschem schematics; one cell, the
pump and the sensing circuit with Cx and Cp (`cp_ssc`), is also drawn (`layout/cp_ssc.tcl`).

## Block diagram

```
            +-----+ up/dn  +-----------+  vc   +----------------------+  ck   +--------+   clk_out
 ref_in -+->| pfd |------->| cp  (en)  |---+-->| ring 3-stage, starved|--+--->| outbuf |---> 0.5 pF
         |  +-----+        +-----------+   |   | band[3:0] sw-cap     |  |    +--------+   (kit MIM)
         |   ^  ^ pfd_rst                  |   +----------------------+  |
         |   |  |   cp_mim 2 pF ========== + ===== Cx <- ssc <- ck4/ck2, issc x ratio x trim
         |   |  |   vcset (0.85 V) ======= + ===== vcmon (0.55 V, 1.15 V) -> vc_lo, vc_hi
         |   |  |                                                         |
         |   | fb   +--------+    +-------------+                         |
         |   +------| div678 |<---|  div4_tspc  |<------------------------+
         |          +--------+    +-------------+--> ck4, ck2 --> ssc phases
         |              |                 +--------> div4_mon --> ck16 (frequency monitor)
         +--> bbpd (ref vs fb, at the pfd inputs) --> bb (phase-error monitor)
 bias (beta multiplier, start-up, filtered outputs) -> icp (pump, x trim[9:5]), issc (sensing circuit), ibias
 friar_ctrl (rtl/): seq, band_search, lock_det, refmon, fmon, pemon, health, regs (APB)
   in: ref_in, ck16, bb, up/dn, vc_hi/vc_lo   out: en, band, ratio, trim + dsm, cp_en, pfd_rst, vc_set
```

`spice/pll_core.spice` joins the leaf cells (`xschem/*.sch`) into the loop that the benches use.

## Results

Every row of the specification's table and the project's own row vc_park, at each corner where it
is judged (tt = tt_27C_1v80, ss = ss_125C_1v71, ff = ff_m40C_1v89, ffh = ff_125C_1v71, where the
oscillator and model benches judge their rows). Schematic netlists with the
`cw_*` wire loads, no extraction. Only `signoff run` signs off: a row stands as met only where its
bench ran and printed its figure at that corner. Which run makes each figure:

- **osc**: the transistor ring with its loads (div4_tspc, outbuf into 0.5 pF), 16 bands × 3 vc.
- **model**: the fit of the block benches at the corner (`model/fit.py`), the loop equations
  (`model/loop.py`: peaking, bandwidth per ratio after trim), the real-number models around the RTL
  in Verilator (`tb/lock_time.py`: lock_us per ratio), the noise budget at ss (`model/noise.py`:
  jitter at 1 GHz, an estimate, with the loop's current sources at its own trim code) and the
  sensing circuit's phases on the divider's own clocks.
- **loop**: the same fit, then run A (the settling run: behavioural ring and dividers fitted to the
  transistor ring with its loads, every other block transistors, the RTL's phase-error monitor through
  d_cosim: freq_error_ppm, spe_before_trim_ps, ref_spur_dbc, step_error_pct, vc_park_pull_mv) and
  run B (ten reference periods of the whole transistor loop started in lock: spe_ps,
  cycle_count_error, correction_fc, fmon_count_error by the RTL monitor, power_mw).
- **lock**: the whole transistor loop alone at tt from a preset band with a 2 ns phase error.
- **logic**: the self-checking bench on the model and the reset test (no corner).
- **flow**: the logic through the OpenROAD flow on sky130hd, timed at its slow and fast corners
  (no transistor corner).

<!-- results table: written by tools/results_table.py; do not edit by hand -->

Figures of the clean-clone CI run of commit a62e646 (fresh clone, empty HOME, `.ci/run`) (tools/results_table.py from its spec/values.csv). Each cell is the worst value the row's bench printed at that corner (lo..hi where the row has a range); a blank cell is a corner where the row is not judged; "not measured" a corner where it is judged and the run printed no figure for it (a bench that failed or timed out there). ffh is ff_125C_1v71, fast and hot at low supply.

| row | figure | limit | tt | ss | ff | ffh | status |
|---|---|---|---|---|---|---|---|
| range_low | osc.fmin_mhz | ≤ 750 MHz | 438.1 | 332.1 | 598.5 | 456.2 | met |
| range_high | osc.fmax_mhz | ≥ 1000 MHz | 1471 | 1200 | 1841 | 1422 | met |
| band_overlap | osc.overlap_pct | ≥ 10 % | 16.6 | 13.62 | 18.4 | 24.18 | met |
| ref_spur | loop.ref_spur_dbc | ≤ -32 dBc | -69.12 | -82.71 | -63.81 |  | met |
| sensing_phases | model.phi_width_ps | ≥ 300 ps | 467.1 | 342.7 | 563.6 | 477.7 | met |
| peaking | model.peaking_db | ≤ 3 dB | 0.47 | 0.77 | 0.91 | 1.5 | met |
| bandwidth | model.bw_mhz | 0.6 to 1.6 MHz | 1.04..1.12 | 1.13..1.22 | 1.03..1.14 | 1.32..1.49 | met |
| lock_time | model.lock_us | ≤ 20 µs | 17.5 | 16.96 | 18.05 | 17.5 | met |
| jitter | model.jitter_ps | ≤ 15 ps |  | 16.87 |  |  | missed at ss: pending (signoff/pending) |
| jitter_stretch | model.jitter_ps | ≤ 11 ps (stretch) |  | 16.87 |  |  | stretch, missed at ss (gates nothing) |
| lock | loop.freq_error_ppm | ≤ 1000 ppm | 7.05 | 117.2 | 4.62 |  | met |
| lock_typical | lock.freq_error_ppm | ≤ 1000 ppm | 459.2 |  |  |  | met |
| lock_cycles_count | loop.cycle_count_error | ≤ 1 counts | 0 | 0 | 0 |  | met |
| lock_correction | loop.correction_fc | ≥ 1 fC | 4.32 | 5.13 | 2.8 |  | met |
| static_phase_error | loop.spe_ps | ≤ 100 ps | 63.19 | 2.48 | 72.43 |  | met |
| detector_offset | detect.offset_ps | -30 to 30 ps | -2.44..11.95 |  |  |  | met |
| static_phase_error_before_trim | loop.spe_before_trim_ps | ≤ 100 ps (stretch) | 5074 | 14412 | 7664 |  | stretch, missed at tt, ss, ff (gates nothing) |
| model_match | loop.step_error_pct | ≤ 20 % | 8.08 | 11.06 | 9.93 |  | met |
| monitor_count | loop.fmon_count_error | ≤ 1 counts | 1 | 0 | 0 |  | met |
| power | loop.power_mw | ≤ 20 mW | 7.67 |  |  |  | met |
| logic_failures | logic.failures | ≤ 0 failures | 0 |  |  |  | met |
| retrim_wander | logic.retrim_wander_ps | ≤ 5 ps | not measured |  |  |  | not measured: pending (signoff/pending) |
| monitor_error | logic.fmon_error_pct | ≤ 0.1 % | 0.0061 |  |  |  | met |
| flow_setup_slack | flow.setup_slack_ns | ≥ 0 ns | 0.57 |  |  |  | met |
| flow_hold_slack | flow.hold_slack_ns | ≥ 0 ns | 0.054 |  |  |  | met |
| flow_violations | flow.violations | ≤ 0 violations | 0 |  |  |  | met |
| vc_park | loop.vc_park_pull_mv | ≤ 20 mV | 0.022 | 0.052 | 0.048 |  | met |

<!-- end of results table -->

Other figures of the clean-clone CI run of commit a62e646 (each bench's log in its run folder,
build/signoff/friar_clock/spec/; the figures of the runs that led here are in doc/blocks/run_a.md,
doc/blocks/run_b.md and doc/blocks/model.md):

- **model**, per ratio 24 / 28 / 32: fn 0.90 / 0.89 / 1.06 MHz at tt, 0.94 / 0.98 / 1.07 at ss,
  0.83 / 0.94 / 0.95 at ff, 1.02 / 1.15 / 1.24 at ffh (under the architecture's 0.9 MHz at ff,
  N = 24, and tt, N = 28: signoff/pending budget_fn); zeta 0.59 / 0.58 / 0.66 at tt, 0.55 / 0.60 /
  0.60 at ss, 0.53 / 0.56 / 0.62 at ff, 0.48 / 0.52 / 0.55 at ffh (under the architecture's 0.5 at
  ffh, N = 24: budget_zeta_ff); loop-gain factor x0.98-1.22 at tt, x1.20-1.28 at ss, x0.99-1.11 at
  ff, x1.52-1.67 at ffh (R5 allows x0.65-1.5: budget_loop_gain_ffh); the model's band and trim
  code for N = 32: 12 and 652 at tt, 14 and 963 at ss, 9 and 298 at ff, 12 and 276 at ffh.
- **model, noise budget** (an estimate, ss only, 1 GHz, N = 32, with 4kT/R of every kit resistor
  and the loop's current sources at its trim code 963): the free-running ring's L(100 kHz) −73.9
  dBc/Hz, L(1 MHz) −99.3, L(10 MHz) −122.1, its 1/f3 corner 593 kHz; **jitter 16.87 ps at ss, the
  row's limit 15 ps missed** (signoff/pending, jitter), by source: sensing circuit 15.1 (12.7 of it
  from its 15 xhigh_po resistors), bias 5.5, ring 4.1, pump 2.9, reference 0.26 ps.
- **loop, run A** (tt / ss / ff): freq_error_ppm 7.0 / 117 / 4.6; spe_before_trim_ps 5074 / 14412
  / 7664 (trim at its reset code 512; a stretch row); the model's code for run A's own lock point
  written 648 / 953 / 297, the search's end 651 / 953 / 299 (within 3 codes); spe_ps from the
  settled window 63.2 / 2.5 / 72.4 ps, drift 0.021 / 0.016 / 0.090 ps a period; ref_spur_dbc
  −69.1 / −82.7 / −63.8; step_error_pct 8.1 / 11.1 / 9.9, fn and zeta from the transistor
  waveform 1.16 MHz, 0.68 / 1.08, 0.47 / 0.93, 0.53; vc_park_pull_mv 0.022 / 0.052 / 0.048. A1
  2.22 µs in 61.0 / 59.4 / 65.4 minutes beside A2, 7.67 / 6.03 / 7.12 µs in 75.1 / 58.4 / 90.0
  minutes; run A 80.9 / 64.8 / 97.1 minutes of wall time after the fit's 12.9 / 14.2 / 10.5.
- **loop, run B** (tt / ss / ff): vc from the ring search 0.9227 / 0.9695 / 0.7883 V; trim code
  from the sensing circuit alone 647 / 960 / 297, on the held loop 655 / 980 / 302; spe_start_ps
  −35.2 / −41.3 / −39.5 (where the bench placed the reference); drift +4.1 / −5.9 / −7.5 ps a
  period (the run fails over 20); correction_fc +4.32 / +5.13 / +2.80; ring edges 320 in ten
  periods at each; the RTL monitor's count error 1 / 0 / 0; power 7.67 / 6.76 / 8.84 mW.
- **flow**: setup slack 0.573 ns, hold slack 0.054 ns (worst of the slow and fast corners), 0 DRC,
  antenna or unrouted; 39,833 µm² of placed logic cells (doc/blocks/flow.md); 14.3 minutes.
- **lock** (tt): freq_error_ppm 459 over the last 16 periods of the 1.55 µs run from the operating
  point, spe_before_trim_ps 5227, power_mw 7.66 (the buffer into 0.5 pF), vc_lock 0.924 V.
- **detect** (tt, 20 fixed mismatch seeds): offset mean 4.76 ps, sigma 2.40 ps, the samples −1.05
  to 8.58 ps; the row's mean ± 3 sigma −2.44 to 11.95 ps.
- **lock-corners** (`make lock-corners`, outside CI; the whole transistor loop at two fixed codes
  for 3.1 µs, at ss on 6a42c55, before the pump DAC): the loop balances at code 943.3 with 23.7 ps a
  code, about 10 codes under the model's code at the loop's settled vc (doc/blocks/run_a.md,
  section 5). ff was not run.

The drawn cell's rows (`signoff run signoff/cp_ssc.toml -j 2` in the clean-clone CI run of commit
a62e646, SIGNOFF OPEN), on its extraction, beside the same bench on the schematic (signoff sim with
--schematic on commit 61bcb40, doc/blocks/cp_ssc.md):

| row | limit | extracted tt / ss / ff | schematic tt / ss / ff | status |
|---|---|---|---|---|
| cell_ref_spur | ≤ -32 dBc | -70.0 / -70.2 / -69.8 | -80.3 / -80.2 / -79.4 | met |
| cell_phases | ≥ 300 ps | 647 / 542 / 717 | 730 / 643 / 784 | met |
| cell_phase_gap | ≥ 60 ps | 96 / 131 / 70 | 108 / 141 / 84 | met |
| cell_area_max | ≤ 4,000 µm² | 4,681 | | missed (signoff/pending) |
| trim code (no row) | | 721 / 927 / 529 | 446 / 635 / 278 | x node wiring, signoff/pending budget_ssc_range |

Budget misses of the architecture that no row judges are listed in `signoff/pending` under keys with
no colon, each with its figure; each block's figures against its budget, per corner, are in
`doc/blocks/CELL.md`, and the crossings of process, temperature, supply and passives in
`doc/crossings.md`.

## Commands

Two commands do everything on a fresh machine of this kind (they install the Python packages they
import and build the netlists and kit headers first):

    make lock    # the main job: the whole transistor loop at tt, its figures, doc/plots/lock_tt.png
    make test    # the tests: signoff run of signoff/friar_clock.toml and signoff/cp_ssc.toml

`make test` is the project's sign-off: the loop's configuration with six benches at once and the
drawn cell's with two, side by side. It needs the machine's `signoff` command (with ngspice, xschem, Magic,
Netgen, KLayout, Verilator, Icarus Verilog, Yosys and the SKY130 kit under `$PDK_ROOT`), a tool the
project does not ship. Each configuration's output ends in its verdict (`build/test-friar_clock.txt`,
`build/test-cp_ssc.txt`), and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list (`signoff/pending`), which CI prints.
Other targets: `make netlists`, `make model CORNER=...` (the model bench at one corner), `make logic`
(the logic bench), `make blocks` (each block on its own bench at tt), `make crossings` (each block's
shortest bench at the crossings of process, temperature, supply and passives; doc/crossings.md),
`make lock-corners` (the lock bench at ss and ff, outside CI), `make plots`, `make equations` (the
loop as the architecture's equations), `make behavioural` (the clocked behavioural loop),
`make flow` (the logic through the OpenROAD flow on sky130hd, doc/blocks/flow.md), `make selftest`
(the IP's health checks over APB on the RTL around the models at each corner and ratio:
doc/selftest.md), `make datasheet` (doc/datasheet.md from a sign-off run's table), `make layout`
(the drawn pump-and-sensing cell's GDS, LVS netlist and antenna check, doc/blocks/cp_ssc.md),
`make layout-plot` (doc/plots/cp_ssc_layout.png from that GDS), `make model-plots RUN=... RUNNAME=...`
(the model's jitter transfers at ss and ff and the phase noise by source at ss, from a sign-off
run's model benches), `make dcmon-plot` (the duty-cycle monitor's bench at three corners and
doc/plots/dcmon_error.png). CI (`.ci/run`) runs `make test`, then the self-test report and the
datasheet from that run.

## Benches and their cost

Minutes of one ngspice thread per corner, measured on this machine (8 cores) with other runs
beside them; the runs are named in each bench's note. `make test` runs the three corners of each
sign-off bench side by side, and the planted faults after them. The loop decks start from the
operating point (doc/failures.md, Loop benches). In the clean-clone CI run of a62e646 the whole
transistor loop cost 22.5 minutes of wall time per simulated µs (lock bench: 1.55 µs in 34.9
minutes beside the other benches), and the settling run (behavioural ring and dividers) 9.7-9.8
minutes per µs at tt and ss and 12.6 at ff in A2, 26.8-29.4 in A1 beside it.

| bench | what it runs | cost per corner |
|---|---|---|
| `osc` (sign-off) | 16 bands × 3 control voltages with the ring's loads, 48 short transients, 20 ps step | 3.9-4.9 min beside the other benches (clean-clone CI run of a62e646) |
| `model` (sign-off) | fit (four runs at once of eight: the operating points, the ring's bands in two, the detectors, the sensing circuit's five codes in one run a ratio, the pump's charge at zero offset; at the loop bench's three corners one of the two benches runs them and the other reads their figures, model/fit.py share_dir), then side by side: lock time of the RTL around the models in Verilator, noise budget (ss only), sensing phases on the drawn wire loads; at a lower priority | clean-clone CI run of a62e646 (tt / ss / ff / ffh): fit 8.6 / 9.6 / 9.6 / 6.6 min (at tt, ss and ff reading the loop bench's shared decks), lock time 1.7 / 1.3 / 1.1 / 1.3, noise budget not run / 13.3 / not run / not run, phases 5.1 / 11.8 / 13.5 / 7.6; the bench 13.7 / 23.0 / 23.1 / 14.3 min |
| `loop` (sign-off) | the fit with the DAC code by code (fit_dac_tb in eight runs of 128 codes; the other decks shared with the model bench at its corner), then side by side run A (ring fit, calibration of the behavioural ck4, A1 2.22 µs at a lower priority, A2 from the model's code for run A's lock point until 26 periods after the step) and run B (ring search, trim search, 0.79 µs of the whole loop, at a lower priority) | clean-clone CI run of a62e646: fit 12.9 / 14.2 / 10.5 min, A2 75.1 / 58.4 / 90.0 min, run A 80.9 / 64.8 / 97.1 min, the bench 93.9 / 79.0 / 107.6 min at tt / ss / ff (its time-out 120 min) |
| `lock` (sign-off, tt) | the whole transistor loop alone, 1.55 µs from the operating point, 40 ps largest step, KLU | clean-clone CI run of a62e646: 34.9 min beside the other benches |
| `detect` (sign-off, tt) | the bang-bang flop and the PFD with their loads (the pump, bias, vcmon, vcset and Cp on vc), eleven short transients a sample, 20 fixed mismatch seeds | 168 s without mismatch at tt, two runs side by side (doc/blocks/bbpd.md); 4.0-5.3 min a sample in the clean-clone CI run of a62e646 |
| `logic` (sign-off, no corner) | 22 Verilator cases on the model (the duty case included) and the Icarus reset test | 35-60 s |
| `flow` (sign-off, no corner) | the logic through OpenROAD-flow-scripts on sky130hd, timed at its slow and fast corners | 7.6-8.1 min wall alone, two threads, 11 min of CPU (flow run F, doc/blocks/flow.md); 14.3 min beside the other benches in the clean-clone CI run of a62e646 |
| `dcmon_tb` (block bench, not in the sign-off run) | the duty-cycle monitor on clk_out from outbuf, 40-60 % at 1.0 GHz and 750 MHz | 12.7-14.5 min |
| `cpssc` (`signoff/cp_ssc.toml`) | the drawn cell alone, extracted, after its own trim search (4-5 tries of 40 ns, then 96 ns) | 4-7 min; the whole configuration with its planted fault 13.9 min on two cores alone (doc/blocks/cp_ssc.md), the spec check 28.5 min and the planted fault 11.6 min beside the loop's in the clean-clone CI run of a62e646 |
| self-test report (`tools/selftest.py`) | one Verilator build, nine runs (3 corners x 3 ratios) | under 1 min |
| `ring_tb`, `bias_tb`, `div4_mon_tb`, `vcset_tb`, `outbuf_tb`, `cp_mim_tb` | quick looks, start-up, park, edges | under 10 s each |
| `div4_tspc_tb`, `div678_tb`, `pfd_tb`, `bbpd_tb` | dividers over the ring's range, offset sweeps, reset pulse | 13-25 s, 26-61 s, 38-73 s, 46-92 s |
| `cp_tb`, `vcmon_tb`, `vcmon_kick_tb` | pump on the real PFD, thresholds, kick | 96-243 s, 75-137 s, 15-35 s |
| `ssc_tb`, `ssc_phases_tb`, `ssc_qx_tb`, `ssc_fit_tb` | sensing circuit on div4_tspc's clocks: all codes, gaps, noise; phases on the drawn loads; charge on Cx per phase edge; V_eq and G at 1 GHz | 18-25 min, 33-45 s, 100-161 s, 1.3-1.7 min |
| `fit_cp_tb`, `fit_dac_tb`, `fit_ssc_tb` | the fit's pump charge at zero offset, the DAC at every code (a run of 128 codes), V_eq and G0 at five codes a ratio | 4.4-8.7 min, 1.1-3.0 min a run, 4.8-10.0 min a ratio beside the other benches (the fits of the clean-clone CI run of a62e646, wall time) |
| `make crossings` | each block's shortest bench at four crossings | about 46 min of one core |

The clean-clone CI run of commit a62e646 (`.ci/run` in a fresh clone with an empty HOME and a copy
of the shared folder beside it, 8 cores, nothing else running, six benches at once) passed in 130.8
minutes, over CI's 75-minute ceiling and its 7200 s time-out (signoff/pending, budget_ci_time): the
loop's spec check took 111.5 minutes, most of it the loop bench at ff (107.6), then its planted
faults 18.0. Run A's A2 took 9.7-12.6 minutes a simulated µs there, against 3.6-5.3 in the run of
23ce2bf before the pump DAC; that rise is not traced.

## Files

- `xschem/` leaf cells (schematic and symbol each, the sources, edited in xschem);
  `spice/pll_core.spice` the level above them; `spice/behav/` the behavioural blocks of run A
  (`osc_runa.spice`, `pll_core_runa.spice`) and of the first behavioural loop.
- `rtl/` the control logic (`friar_ctrl` and its blocks); `tb/` its self-checking bench, the reset
  test and the lock-time runner; `model/` the fit, the loop equations, the noise budget, the
  real-number models (`rnm/`) and the model and loop benches (`bench.py`).
- `benches/` the sign-off decks and scripts (`osc.sp`, `lock.sp`, `run_a*`, `run_b*`, `logic.py`),
  `benches/blocks/` each block's own bench and the fit and noise decks, the crossings script, the
  plot scripts; `benches/loop.sp` is the first whole-loop deck (band search on transistors), kept
  for the swap-in sequence `benches/swap.py`.
- `signoff/` the configuration, the locked limits and the pending list; `tests/faults/` the planted
  faults (patches), `tests/cases/` the logic bench's parameter file.
- `doc/blocks/` one note per block and per run; `doc/failures.md` the design failures;
  `doc/design_review.rst` the review findings with the test or run of each; `doc/crossings.md`;
  `doc/plots/` tuning curves, lock transient, phase noise by source, model transfers.
- `tools/kit_header.sh` writes the model headers for the block benches; `tools/results_table.py`
  writes the table above from a sign-off run; `tools/selftest.py` the self-test report
  (`doc/selftest.md`, with `tb/tb_selftest.sv`); `tools/datasheet.py` the datasheet
  (`doc/datasheet.md`); `tools/plot_layout.py` the layout plot.
- `flow/` the logic's OpenROAD flow (`run.sh`, `config.mk`, `constraint.sdc`, `sta.tcl`) and
  `benches/flow.py` its sign-off bench; `layout/cp_ssc.tcl` the drawn pump-and-sensing cell (Magic),
  `signoff/cp_ssc.toml` its configuration, `benches/cpssc.sp` its bench.

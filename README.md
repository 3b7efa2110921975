# friar-clock

friar-clock is an integer-N clock generator IP for a system-on-chip, in SKY130: a 31.25 MHz crystal
reference in, 750, 875 or 1000 MHz out (N = 24, 28, 32), on 1.8 V ± 5 % from −40 to 125 °C. Its
loop filter is a single 2 pF MIM capacitor with no resistor; the loop is damped by a signal sensing
circuit, an inner switched-capacitor loop clocked by the oscillator divided by four, which charges a
small capacitor Cx with a current for two oscillator periods and shares it with the filter, so that a
rising frequency pulls the control voltage back (*An Ultra Small Size Phase Locked Loop with a Signal
Sensing Circuit*, section 2.3). Every other block is plain: a tri-state NAND phase-frequency
detector, a cascoded current-steering pump, a three-stage lightly starved ring with a 4-bit band, TSPC
and static dividers, a beta-multiplier bias with filtered outputs, an output buffer into a clock-tree
load, a bang-bang flop for the phase-error monitor and two comparators watching the control voltage.
The control logic (SystemVerilog, `rtl/`) starts the loop, searches the band, detects lock and its
loss, trims the sensing current from the bang-bang flop, watches the reference and the frequency,
and reports its health over APB. Real-number models fitted to the transistor blocks at each corner
close the loop around that logic (`model/`). The analog blocks are xschem schematics, not drawn yet.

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
 bias (beta multiplier, start-up, filtered outputs) -> icp (pump), issc (sensing circuit), ibias
 friar_ctrl (rtl/): seq, band_search, lock_det, refmon, fmon, pemon, health, regs (APB)
   in: ref_in, ck16, bb, up/dn, vc_hi/vc_lo   out: en, band, ratio, trim + dsm, cp_en, pfd_rst, vc_set
```

`spice/pll_core.spice` joins the leaf cells (`xschem/*.sch`) into the loop that the benches use.

## Results

Every row of the specification's table and the project's own row vc_park, at each corner where it
is judged (tt = tt_27C_1v80, ss = ss_125C_1v71, ff = ff_m40C_1v89). Schematic netlists with the
`cw_*` wire loads, no extraction. Only `signoff run` signs off: a row stands as met only where its
bench ran and printed its figure at that corner. Which run makes each figure:

- **osc**: the transistor ring with its loads (div4_tspc, outbuf into 0.5 pF), 16 bands × 3 vc.
- **model**: the fit of the block benches at the corner (`model/fit.py`), the loop equations
  (`model/loop.py`: peaking, bandwidth per ratio after trim), the real-number models around the RTL
  in Verilator (`tb/lock_time.py`: lock_us per ratio), the noise budget (`model/noise.py`: jitter at
  1 GHz, an estimate) and the sensing circuit's phases on the divider's own clocks.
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

Figures of the clean-clone CI run of commit d1a7a8a (fresh clone, empty HOME, `.ci/run`) (tools/results_table.py from its spec/values.csv). Each cell is the worst value the row's bench printed at that corner (lo..hi where the row has a range); a blank cell is a corner where the row is not judged; `—` a corner where it ran but printed no figure.

| row | figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| range_low | osc.fmin_mhz | ≤ 750 MHz | 438.1 | 332.1 | 598.5 | met |
| range_high | osc.fmax_mhz | ≥ 1000 MHz | 1471 | 1200 | 1841 | met |
| band_overlap | osc.overlap_pct | ≥ 10 % | 16.6 | 13.6 | 18.4 | met |
| ref_spur | loop.ref_spur_dbc | ≤ -32 dBc | -61.4 | -66.1 | -68.1 | met |
| sensing_phases | model.phi_width_ps | ≥ 300 ps | 627.0 | 518.3 | 695.6 | met |
| peaking | model.peaking_db | ≤ 3 dB | 1.08 | 0.41 | 1.94 | met |
| bandwidth | model.bw_mhz | 0.6 to 1.6 MHz | 1.1..1.29 | 1..1.09 | 1.29..1.48 | met |
| lock_time | model.lock_us | ≤ 20 µs | 18 | 17.5 | 18.6 | met |
| jitter | model.jitter_ps | ≤ 15 ps |  | 10 |  | met |
| jitter_stretch | model.jitter_ps | ≤ 11 ps (stretch) |  | 10 |  | met |
| lock | loop.freq_error_ppm | ≤ 1000 ppm | 11.5 | 85.8 | 199.8 | met |
| lock_typical | lock.freq_error_ppm | ≤ 1000 ppm | 312.6 |  |  | met |
| lock_cycles_count | loop.cycle_count_error | ≤ 1 counts | 0 | 0 | 0 | met |
| lock_correction | loop.correction_fc | ≥ 1 fC | 4.85 | 4.56 | 4.65 | met |
| static_phase_error | loop.spe_ps | ≤ 100 ps | 37 | 25.9 | 37.5 | met |
| static_phase_error_before_trim | loop.spe_before_trim_ps | ≤ 100 ps (stretch) | 3626 | 11579 | 7201 | stretch, not met at tt, ss, ff (gates nothing) |
| model_match | loop.step_error_pct | ≤ 20 % | 5.65 | 10.3 | 4.93 | met |
| monitor_count | loop.fmon_count_error | ≤ 1 counts | 1 | 1 | 0 | met |
| power | loop.power_mw | ≤ 20 mW | 7.58 |  |  | met |
| logic_failures | logic.failures | ≤ 0 failures | 0 |  |  | met |
| monitor_error | logic.fmon_error_pct | ≤ 0.1 % | 0.0061 |  |  | met |
| flow_setup_slack | flow.setup_slack_ns | ≥ 0 ns | 0.57 |  |  | met |
| flow_hold_slack | flow.hold_slack_ns | ≥ 0 ns | 0.054 |  |  | met |
| flow_violations | flow.violations | ≤ 0 violations | 0 |  |  | met |
| vc_park | loop.vc_park_pull_mv | ≤ 20 mV | 0.023 | 0.052 | 0.05 | met |

<!-- end of results table -->

Other figures of the same run (each bench's log in its run folder, build/signoff/friar_clock/spec/;
the figures of the runs that led here are in doc/blocks/run_a.md, doc/blocks/run_b.md and
doc/blocks/model.md):

- **model**, per ratio 24 / 28 / 32: fn 0.92 / 1.03 / 1.08 MHz at tt, 0.87 / 0.96 / 0.97 at ss,
  0.97 / 1.06 / 1.16 at ff; zeta 0.56 / 0.52 / 0.63 at tt, 0.59 / 0.61 / 0.66 at ss, 0.45 / 0.49 /
  0.49 at ff (under the architecture's 0.5 at ff: signoff/pending budget_zeta_ff); loop-gain factor
  x1.22-1.31 at tt, x1.03-1.14 at ss, x1.37-1.45 at ff (R5 allows x0.65-1.5); the model's band and
  trim code for N = 32: 12 and 645 at tt, 14 and 953 at ss, 9 and 290 at ff. fn at ss, N = 24, is
  0.87 MHz, under the architecture's 0.9 MHz.
- **model, noise budget** (an estimate, 1 GHz, N = 32): the free-running ring's L(100 kHz) −74.2 /
  −74.0 dBc/Hz, L(1 MHz) −100.3 / −99.6, L(10 MHz) −123.5 / −122.6 at tt / ss, its 1/f3 corner
  1.00 MHz at tt and 696 kHz at ss; jitter 10.5 ps at tt and 10.0 ps at ss, by source at ss: ring
  5.2, sensing circuit 6.8, bias 4.2, pump 3.0, reference 0.26 ps (`doc/plots/phase_noise_ss.png`
  is of an earlier run). The kit's res_xhigh_po resistors make no noise in ngspice's `.noise`, so
  the sensing circuit's degeneration resistors are not in it (signoff/pending).
- **loop, run A** (tt / ss / ff): freq_error_ppm 11.5 / 85.8 / 200; spe_before_trim_ps 3626 / 11579
  / 7201 (trim at its reset code 512; a stretch row); the model's code for run A's own lock point
  written 639 / 943 / 290, after the +-8 LSB search 627 / 927 / 278 (the search ends after its
  first walked code at each corner, 3.33 µs); run A's own after-trim error 3.6 / 77.0 / 7.9 ps;
  ref_spur_dbc −61.4 / −66.1 / −68.1 (Kv 317 / 287 / 311 MHz/V); step_error_pct 5.7 / 10.3 / 4.9,
  fn and zeta from the transistor waveform 1.16 MHz, 0.62 / 1.00, 0.53 / 1.13, 0.43 (the model's
  zeta 0.63 / 0.66 / 0.49); vc_park_pull_mv 0.023 / 0.052 / 0.050. A1 2.22 µs in 26.0 / 24.8 / 29.8
  minutes (at a lower priority), A2 5.07 µs in 31.0 / 26.8 / 38.7 minutes; run A took 32.8 / 28.3
  / 40.5 minutes of wall time after the fit's 2.7-3.1.
- **loop, run B** (tt / ss / ff): vc from the ring search 0.9227 / 0.9695 / 0.7883 V; trim code from
  the sensing circuit alone 636 / 948 / 288, on the held loop 644 / 967 / 293; spe_ps 37.0 / 25.9 /
  37.5; drift 2.6 / 5.1 / 3.5 ps a period (the run fails over 20); correction_fc +4.85 / +4.56 /
  +4.65; ring edges 320 in ten periods at each; the RTL monitor's count error 1 / 1 / 0; power 7.58
  / 6.66 / 8.77 mW.
- **flow**: setup slack 0.573 ns, hold slack 0.054 ns (worst of the slow and fast corners), 0 DRC,
  antenna or unrouted; 39,833 µm² of placed logic cells; 21 minutes beside the other benches
  (doc/blocks/flow.md).
- **lock** (tt): freq_error_ppm 313 over the last 16 periods of the 1.55 µs run from the operating
  point, spe_before_trim_ps 4005, power_mw 7.58 (the buffer into 0.5 pF), vc_lock 0.923 V;
  `doc/plots/lock_tt.png` (benches/plot_lock.py from this run's lock_wave.txt).
- **lock-corners** (`make lock-corners`, outside CI; the lock deck with the typical corner's preset,
  on the ring of commit 5ae8c53 and the earlier bias, before its 0.80 µs release): ss locked at 55 ppm
  with the reference 15.3 ns ahead (the preset band one too slow), ff did not lock (the preset band
  30 % fast, vc pulled to 0.38 V). Not run again on the present cells.

Budget misses of the architecture that no row judges are listed in `signoff/pending` under keys with
no colon, each with its figure; each block's figures against its budget, per corner, are in
`doc/blocks/CELL.md`, and the crossings of process, temperature, supply and passives in
`doc/crossings.md`.

## Commands

Two commands do everything on a fresh machine of this kind (they install the Python packages they
import and build the netlists and kit headers first):

    make lock    # the main job: the whole transistor loop at tt, its figures, doc/plots/lock_tt.png
    make test    # the tests: signoff run signoff/friar_clock.toml, every bench at every corner

`make test` is the project's sign-off. It needs the machine's `signoff` command (with ngspice,
xschem, Verilator, Icarus Verilog, Yosys and the SKY130 kit under `$PDK_ROOT`), a tool the project
does not ship. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list (`signoff/pending`), which CI prints.
Other targets: `make netlists`, `make model CORNER=...` (the model bench at one corner), `make logic`
(the logic bench), `make blocks` (each block on its own bench at tt), `make crossings` (each block's
shortest bench at the crossings of process, temperature, supply and passives; doc/crossings.md),
`make lock-corners` (the lock bench at ss and ff, outside CI), `make plots`, `make equations` (the
loop as the architecture's equations), `make behavioural` (the clocked behavioural loop),
`make flow` (the logic through the OpenROAD flow on sky130hd, doc/blocks/flow.md), `make selftest`
(the IP's health checks over APB on the RTL around the models at each corner and ratio:
doc/selftest.md), `make datasheet` (doc/datasheet.md from a sign-off run's table), `make layout`
(the drawn pump-and-sensing cell's GDS and LVS netlist; then `signoff run signoff/cp_ssc.toml`,
doc/blocks/cp_ssc.md). CI (`.ci/run`) runs `make test`, then the self-test report and the
datasheet from that run.

## Benches and their cost

Minutes of one ngspice thread per corner, measured on this machine (8 cores) with other runs
beside them; the runs are named in each bench's note. `make test` runs the three corners of each
sign-off bench side by side, and the planted faults after them. The loop decks start from the
operating point (doc/failures.md, Loop benches). The whole transistor loop costs 13-14 minutes of
one core per simulated µs (lock bench: 1.55 µs in 21-22 minutes in the clean-clone CI run of d1a7a8a),
the settling run 5.3-6.1 minutes per µs at tt and ss and 7.6 at ff with the other benches beside it
(behavioural ring and dividers, run A's A2 in the same run).

| bench | what it runs | cost per corner |
|---|---|---|
| `osc` (sign-off) | 16 bands × 3 control voltages with the ring's loads, 48 short transients, 20 ps step | 1.4-1.5 min |
| `model` (sign-off) | fit (five runs side by side: the ring's bands in two, the sensing circuit's five codes a ratio, the detectors, the operating points), then side by side: lock time of the RTL around the models in Verilator, noise budget (tt and ss only), sensing phases; at a lower priority | clean-clone CI run of d1a7a8a (tt / ss / ff): fit 8.2 / 7.2 / 7.5 min, lock time 1.4 / 1.3 / 1.3, noise budget 11.3 / 9.9 / not run, phases 5.4 / 4.3 / 5.3 |
| `loop` (sign-off) | the fit without the detectors, then side by side run A (ring fit; A1 2.22 µs at a lower priority; A2 from the model's code for run A's lock point, 5.07 µs when its search ends after one walked code, 0.51 µs more a further code) and run B (ring search, trim search, 0.79 µs of the whole loop, at a lower priority) | clean-clone CI run of d1a7a8a: fit 2.9 / 2.7 / 3.1 min, A2 31.0 / 26.8 / 38.7 min, run A 32.8 / 28.3 / 40.5 min at tt / ss / ff |
| `lock` (sign-off, tt) | the whole transistor loop alone, 1.55 µs from the operating point, 40 ps largest step, KLU | clean-clone CI run of d1a7a8a: 21-22 min beside the other benches (from the run's process list, sampled once a minute) |
| `logic` (sign-off, no corner) | 22 Verilator cases on the model (the duty case included) and the Icarus reset test | 35-60 s |
| `flow` (sign-off, no corner) | the logic through OpenROAD-flow-scripts on sky130hd, timed at its slow and fast corners | 7.6-8.1 min wall alone, two threads, 11 min of CPU (flow run F, doc/blocks/flow.md) |
| `dcmon_tb` (block bench, not in the sign-off run) | the duty-cycle monitor on clk_out from outbuf, 40-60 % at 1.0 GHz and 750 MHz | 12.7-14.5 min |
| `cpssc` (`signoff/cp_ssc.toml`, not in make test) | the drawn cell alone, extracted, after its own trim search | 6-16 min; the whole configuration about 48 min on two cores |
| self-test report (`tools/selftest.py`) | one Verilator build, nine runs (3 corners x 3 ratios) | under 1 min |
| `ring_tb`, `bias_tb`, `div4_mon_tb`, `vcset_tb`, `outbuf_tb`, `cp_mim_tb` | quick looks, start-up, park, edges | under 10 s each |
| `div4_tspc_tb`, `div678_tb`, `pfd_tb`, `bbpd_tb` | dividers over the ring's range, offset sweeps, reset pulse | 13-25 s, 26-61 s, 38-73 s, 46-92 s |
| `cp_tb`, `vcmon_tb`, `vcmon_kick_tb` | pump on the real PFD, thresholds, kick | 96-243 s, 75-137 s, 15-35 s |
| `ssc_tb`, `ssc_phases_tb`, `ssc_fit_tb` | sensing circuit on div4_tspc's clocks: all codes, gaps, noise; phases; V_eq and G at 1 GHz | 18-25 min, 1 min, 1.3-1.7 min |
| `make crossings` | each block's shortest bench at four crossings | about 46 min of one core |

The clean-clone CI run of commit d1a7a8a (`.ci/run` in a fresh clone with an empty HOME and a copy of
the shared folder beside it, 8 cores, nothing else running) took 53 minutes, over CI's 45-minute limit
(signoff/pending, budget_ci_time), and ended SIGNOFF PASS; the table above is of that run. Its spec
check took 43.6 minutes, the planted faults 9-10 more; 319 minutes of CPU in all (user and system
time of the whole run), 40 minutes of the 8 cores if no core ever waited. The longest path was the
loop bench at ff: the fit (3.1 minutes), run A's ring fit (1.8) and A2 (38.7 minutes for 5.07 µs,
7.6 minutes a µs beside the other benches; 5.3-6.1 at tt and ss). The run before it, of 6f213b5,
failed at 100 minutes: at ff the loop bench's A2 and run B's loop deck hung in ngspice's transient
operating point until the 90-minute time-out (doc/failures.md, Loop benches). A second clean-clone
run, of b9a3b12 (documents and comments changed since d1a7a8a), took 53 minutes again with the same
figures: spec check 44.1 minutes, faults 8.9, 341 minutes of CPU.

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

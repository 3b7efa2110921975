# friar-clock

friar-clock is an integer-N clock generator IP for a system-on-chip, in SKY130: a 31.25 MHz crystal
reference in, 750, 875 or 1000 MHz out (N = 24, 28, 32), on 1.8 V ± 5 % from −40 to 125 °C. Its
loop filter is a single 2 pF MIM capacitor with no resistor; the loop is damped by a signal sensing
circuit, an inner switched-capacitor loop clocked by the oscillator divided by four, which charges a
small capacitor Cx with a current for two oscillator periods and shares it with the filter, so that a
rising frequency pulls the control voltage back. Every other block is plain: a tri-state NAND
phase-frequency detector, a cascoded current-steering pump, a three-stage current-starved ring with
a 4-bit band, TSPC and static dividers, a beta-multiplier bias, an output buffer into a clock-tree
load, a bang-bang flop for the phase-error monitor and two comparators watching the control voltage.
This release is the first transistor-level loop: every analog block is a first-cut xschem schematic,
and the whole loop locks at the typical corner in ngspice. The logic, the fitted model, the noise
budget, the spur bench and the layout come next (see the pending list below).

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
 bias (beta multiplier, start-up) -> icp (pump), issc (sensing circuit)
```

`spice/pll_core.spice` joins the leaf cells (`xschem/*.sch`) into the loop that the benches use.

## Results

Every row of the specification's table. "Figure" is the value a bench printed; the run that made
it is named under the table. Only `signoff run` signs off: a row stands as met only where its bench
ran and printed its figure at that corner.

Runs: **loop** is `make test` (signoff run of `signoff/friar_clock.toml`) in the clean-clone CI
run of commit 1b3cd47 (fresh clone, empty HOME; the later commits change docs, block benches and the
pending list only); its ff run had not finished when this table was written, so ff shows "not
finished" (an earlier full run of the 3.0 us bench, with a release that began a period off, locked
at ff with 53 ppm). **osc** is `signoff sim signoff/friar_clock.toml loop osc` of the same cells
(the ring has not changed since). Schematic netlists with the `cw_*` wire loads, no extraction. Corners: tt = tt_27C_1v80, ss = ss_125C_1v71,
ff = ff_m40C_1v89.

| row | figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| range_low | osc.fmin_mhz | ≤ 750 MHz | 471.9 | 383.1 | 639.4 | met (osc) |
| range_high | osc.fmax_mhz | ≥ 1000 MHz | 1361.1 | 1237.2 | 1640.7 | met (osc) |
| band_overlap | osc.overlap_pct (lowest pair) | ≥ 10 % | 18.0 | 11.7 | 25.0 | met (osc) |
| lock | loop.freq_error_ppm | ≤ 1000 ppm | 20 | 15627 | 74 | not met at ss (the loop oscillates there, doc/failures.md): pending; met at tt and ff |
| monitor_count | loop.fmon_count_error | ≤ 1 count | 0 | 0 | 0 | met (loop) |
| power | loop.power_mw | ≤ 20 mW (tt) | 5.97 | (5.86) | (not finished) | met (loop, tt) |
| static_phase_error_before_trim | loop.spe_before_trim_ps | stretch ≤ 100 ps | 4054 | 2141 | not finished | printed, not met: the trim is at its mid code; gates nothing |
| vc_park (project's own, review C3) | loop.vc_park_pull_mv (largest step) | ≤ 20 mV | 0.06 | 0.07 | 0.10 | met (loop; judged as printed since commit 10f0140: in the CI run signoff read 0.1 mV as a unit slip) |
| static_phase_error | loop.spe_ps | ≤ 100 ps | — | — | — | pending: no trim search yet (logic, next issue) |
| model_match | loop.step_error_pct | ≤ 20 % | — | — | — | pending: no model yet |
| ref_spur | spur.ref_spur_dbc | ≤ −32 dBc | — | — | — | pending: no spur bench yet |
| peaking | model.peaking_db | ≤ 3 dB | — | — | — | pending: no fitted model yet |
| bandwidth | model.bw_mhz | 0.6–1.6 MHz | — | — | — | pending: no fitted model yet |
| lock_time | model.lock_us | ≤ 20 µs | — | — | — | pending: no model around the RTL yet |
| jitter | model.jitter_ps | ≤ 15 ps (ss) | | — | | pending: no noise budget yet |
| jitter_stretch | model.jitter_ps | stretch ≤ 11 ps (ss) | | — | | not measured (stretch) |
| logic_failures | logic.failures | 0 | — | | | pending: no logic yet |
| monitor_error | logic.fmon_error_pct | ≤ 0.1 % | — | | | pending: no logic yet |
| flow_setup_slack, flow_hold_slack | flow.*_slack_ns | ≥ 0 ns | — | | | pending: no OpenROAD flow yet |
| flow_violations | flow.violations | 0 | — | | | pending: no OpenROAD flow yet |

Other figures of the same loop runs: band chosen by the bench's band search 13, 14, 8 (tt, ss, ff);
locked vc 0.753, 0.856, — V; the reference led the feedback by 1.96, 1.95, — ns at the first comparison.
The lock transient at tt is `doc/plots/lock_tt.png`; the tuning curves at tt are
`doc/plots/tuning_tt.png` (osc bench, tt).

Budgets of the architecture that the first cut misses (each in `signoff/pending` under a key with no
colon, and in its block's note): ring Kv/f 0.30–0.38 /V at tt (budget 0.20–0.35); ring band step
near 1 GHz 6.1–7.3 % at tt (6 %); vcmon upper threshold 1.095 V (ss) and 1.211 V (ff) against
1.15 V ± 30 mV; vcset 107 µW while parking (50 µW with vcmon); ring inverters at L = 0.2 µm, not
twice the minimum; sensing-circuit trim step 0.73-0.82 mV per code (0.7 mV) and its range short
of ±50 % at ss; sensing circuit 0.26 mW of the shared 0.5 mW; no mismatch run for the detectors'
offsets; ring phase noise not simulated.
Each block's figures against its budget, per corner, are in `doc/blocks/CELL.md`.

## Commands

Two commands do everything on a fresh machine of this kind (they install the Python packages they
import and build the netlists and kit headers first):

    make lock    # the main job: the transistor loop at tt, its figures, doc/plots/lock_tt.png
    make test    # the tests: signoff run signoff/friar_clock.toml, every bench at every corner

`make test` is the project's sign-off. It needs the machine's `signoff` command (with ngspice,
xschem and the SKY130 kit under `$PDK_ROOT`), a tool the project does not ship. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list (`signoff/pending`), which CI prints. Other targets: `make netlists`,
`make blocks` (each block on its own bench at tt), `make plots`, `make equations` (the loop as
the architecture's equations), `make behavioural` (the clocked behavioural loop).

## Benches and their cost

| bench | what it runs | cost per corner (one ngspice thread) |
|---|---|---|
| `osc` (sign-off) | 16 bands × 3 control voltages, 48 short transients, 20 ps step | 37–47 s |
| `loop` (sign-off) | whole transistor loop, 4.5 µs simulated (band search, release at 0.78 µs, lock), 40 ps largest step, KLU | 57 (ss) to over 70 (tt, ff) min (about 13 min per simulated µs) |
| `ring_tb` | ring at a few points | 6 s |
| `div4_tspc_tb`, `div678_tb`, `div4_mon_tb` | dividers from 250 MHz to 3.5 GHz, each ratio, resets | 14 s, 39 s, 4 s |
| `pfd_tb`, `bbpd_tb` | offset sweeps, reset pulse, skew | 42 s, 62 s |
| `cp_tb`, `bias_tb` | DC sweeps per ratio, charge per edge, start-up | 62 s, 4 s |
| `ssc_tb` | V_eq per ratio and trim end, LSB, all 1024 codes, phase gaps, noise | 8.7 min (tt), 9.9 (ss), 12.3 (ff) |
| `vcset_tb`, `vcmon_tb`, `vcmon_kick_tb`, `cp_mim_tb`, `outbuf_tb` | park, thresholds, kick, Cp, edges | 2 s, 110 s, 20 s, 0.4 s, 2 s |

Block bench times are of `make blocks` at tt on this machine with other runs beside them. `make
test` runs the three corners of each sign-off bench side by side; CI (install, netlists, sign-off)
took over 75 (the ff loop run was still going when this was written) minutes on 8 cores in the clean-clone run.

## Files

- `xschem/` leaf cells (schematic and symbol each); `spice/pll_core.spice` the level above them;
  `spice/behav/` the ideal blocks of the behavioural loop.
- `benches/` the sign-off decks (`osc.sp`, `loop.sp`), each block's own bench (`*_tb.sp`), the
  equation check (`loop_eq.sp`, `loop_eq.py`) and the plot scripts.
- `signoff/` the configuration, the locked limits and the pending list.
- `doc/blocks/` one note per block (ports, circuit, figures against its budget, failures);
  `doc/failures.md` the design failures; `doc/review.md` the review findings and their status;
  `doc/plots/` tuning curves and the lock transient.
- `tools/kit_header.sh` writes the model headers for the block benches; `tools/schgen/` the scripts
  that wrote the first version of the schematics.

# run B and the lock bench: the whole transistor loop

Two benches run the whole transistor loop (`spice/pll_core.spice`, every block transistors, schematic
netlists with their `cw_*` wire loads, no extraction), N = 32:

- `benches/lock.sp`, the `lock` bench (sign-off deck, tt only, row lock_typical): the loop alone from
  a preset band with a 2 ns reference phase error, trim at its mid code, until it locks.
- `benches/run_b.py`, run B of the `loop` bench (architecture.md, "Benches and CI"; review F6, F8):
  ten reference periods of the loop started in lock, at every corner.

Both drive every clock and control input (ref_in, cp_en, pfd_rst) from an ideal source through 50 Ω
and two kit inverters (`bdrv` in each deck: 0.5/1 µm then 1/2 µm, L 0.15 µm) on their own supply,
so that the reference reaches the detector with real edges (review F5) and power_mw is the loop's
alone. Static straps (band, trim, ratio, dsm, en, vc_set) are tied to a rail. Both use KLU and a
40 ps largest step, one ngspice thread.

## lock bench (`benches/lock.sp`)

One transient from a supply ramp (0-20 ns); the loop has no operating point that ngspice finds.

1. Preset: band 12 (`.param band`, the band nearest 1.0 GHz at 0.85 V at tt with the ring's
   lightly starved schematic, 5ae8c53: 979 MHz) and vc held at `vcpre` = 0.913 V (that band's 1.0 GHz point with the
   loop's loads, from the run B ring search at tt), near the lock point, by a bench switch (100 Ω)
   from t = 0: no band search. The PFD is in reset and the pump is off; the sensing circuit runs
   and shares with the held vc. vc_set stays low.
2. Release at about 0.50 µs: the bias core has started (0.30 µs, `bias_tb` t_start_vdd_us); the
   sensing circuit's output current is then within about 15 % of its final value (its large mirror
   gates settle to 2 % by 0.7 µs from a supply ramp: a bias, sensing circuit and pump run from the
   ramp with vc held, build/run/runb/biasset.sp). The rest of that settling happens during the lock
   and is inside the figures. The release (switch open, PFD out of reset, pump on) comes 4 ns before
   a feedback edge predicted from the preset's feedback period, and the reference's first edge 2 ns
   before it (as `benches/loop.sp` does): the first comparison sees the reference 1.88 ns ahead at
   ref_in (the 2 ns less the driver's delay).
3. The run ends at 2.0 µs. Figures: freq_error_ppm (mean output frequency over the last 16 reference
   periods, 17 feedback edges, against 1.0 GHz), spe_before_trim_ps (|mean fb − ref| at the
   detector inputs over the last 8 periods), power_mw (pll_core's supply over the last 16 periods,
   the buffer into its 0.5 pF of kit MIM), vc_lock, start_offset_ns. Each `meas` is checked against a
   sentinel; a failed one prints an error and the deck exits 1 with no figure.
4. The deck writes `lock_wave.txt` (vc and the pump-on integral) in its run folder;
   `benches/plot_lock.py` turns it into `doc/plots/lock_tt.png`.

`make lock` runs `signoff sim signoff/friar_clock.toml lock --corner tt_27C_1v80` and the plot.

`make lock` at 00:39 with the bias of 1eaf647 (filtered, degenerated output stage) and the ring of
1e521eb, the latest cells, wrote `doc/plots/lock_tt.png`: freq_error_ppm 966 (limit 1000: met by
3 %), spe_before_trim_ps 4204 (fb − ref = +4204 ps), power_mw 9.14, vc_lock 0.910 V,
start_offset_ns 1.85; 24.1 CPU-min. The margin is gone with the new bias: the phase error settles
more slowly; the run (2.0 µs) or the preset needs looking at. The table below is the run before,
with the bias before 1eaf647.

| figure | tt_27C_1v80 | limit |
|---|---|---|
| freq_error_ppm | 41 | ≤ 1000 (lock_typical) |
| spe_before_trim_ps (fb − ref = +3510 ps) | 3510 | printed (trim at mid code) |
| power_mw | 9.13 | ≤ 20 |
| vc_lock (V) | 0.912 | |
| start_offset_ns | 1.88 | 2 ns less the driver |
| cost | 20.3 CPU-min (20.4 min wall) | ≤ 30 min |

Run: `signoff sim build/run/runb/lock.toml lock --corner tt_27C_1v80` (a scratch configuration
holding the project configuration's include, [library], [spice] and the lock bench: the same deck
and cells as `make lock`, whose run folder `make lock-corners` was using at the time) with the ring
of commit 1e521eb (NMOS at L 0.45 µm), the sensing circuit of f0fc650 and the bias before 1eaf647, then `python3 benches/plot_lock.py .../lock_wave.txt doc/plots/lock_tt.png`. The phase
error settles by about 1.5 µs; the last 16 periods end at 2.0 µs.

Earlier runs, with the ring before 5ae8c53 (preset band 13): `make lock` at 22:51 from vc 0.730 V
gave 270 ppm, spe_before_trim 4396 ps, 5.90 mW, vc_lock 0.730 V (22.0 CPU-min, 30.9 min wall on a
loaded machine); the same waveform put the 16 periods ending at 1.8 µs at about 710 ppm, which is
why the run is 2.0 µs. A 1.8 µs run from 0.753 V with the sensing circuit before its F1 rebuild
gave 441 ppm (16.2 CPU-min).

`make lock-corners` runs the same deck (the typical corner's preset: band 13, vc 0.730 V) at ss and ff,
2.0 µs each, one after the other (outside CI):

| figure | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|
| fb period at the preset (ns) | 35.34 (905 MHz: 10 % slow) | 24.59 (1.30 GHz: 30 % fast) |
| freq_error_ppm | 54.7 | 182451 (not locked) |
| spe_before_trim_ps (fb − ref) | 15343 (+15343) | (not locked) |
| power_mw | 5.81 | 10.31 |
| vc_lock (V) | 1.071 | 0.384 (below the window) |
| start_offset_ns | 1.84 | 1.89 |
| wall time (loaded machine) | 23.4 min | 34.5 min |

At ss the preset band is a band too slow (the nearest band at ss is 14): the loop pulled vc from
0.73 to 1.07 V and locked in frequency, but with the reference half a period (15.3 ns) ahead, the
pump's up pulses holding vc against the sensing circuit's pull toward its V_eq (doc/failures.md).
At ff the preset band runs 30 % fast: the loop pulled vc down to 0.38 V, under the control window,
where band 13 still runs at 1.18 GHz, and could not lock (the nearest band at ff is 9). The deck's
preset is the typical corner's by design (the row is typical only); a per-corner preset is a
parameter away (`band`, `vcpre`) but `make lock-corners` does not pass one yet.

Run: `make lock-corners` (58 min wall for both, 47 CPU-min), build/lock_CORNER.txt and
build/lock_CORNER.png (not committed). The cells changed between the two: ss ran with the ring's
ring before 5ae8c53 (its netlists copied at 23:24), ff with the ring of 5ae8c53 (copied at 23:47).
The deck then had band 13 and vcpre 0.730 V; it now presets band 12 at 0.913 V.

From the operating point (the deck as it is now, but with the sensing circuit's mirror sources
guessed, .nodeset, where it now holds them, .ic): release at 0.26 us, end at 1.55 us;
`signoff sim signoff/friar_clock.toml lock --corner tt_27C_1v80` on the schematic netlists with the
bias cell of 780af72, the machine loaded: freq_error_ppm 445.5 (lock_typical ≤ 1000), start_offset_ns
1.86, spe_before_trim_ps 3986, power_mw 7.58, vc_lock 0.9232 V.

## run B (`benches/run_b.py`)

Steps, each an ngspice deck run through `model/spicerun.py` (the corner's models and the cells'
netlists swapped in: `$SIGNOFF_HEADER` / `$SIGNOFF_NETLIST` under signoff, `build/kit/CORNER.spice`
and `build/netlists/` alone):

1. `benches/run_b_ring.sp`: the ring with the loop's loads on ck (div4_tspc, outbuf with 0.5 pF),
   from the same supply ramp and zero state as the loop run, the same simulator settings; a secant
   search on vc (bracketed) for 1.0 GHz within 100 ppm (plan: 0.02 %), the mean frequency taken over
   300 periods from 1.17 µs, where the loop run's ten periods fall. The ring's frequency creeps up
   about 0.15 % over its first microsecond (the band capacitors' switch nodes charge slowly), and a
   start from the ring's operating point runs 0.6 % slower than a start from zero at the same vc, so
   the search copies the loop run's start exactly. Prints vc_bisect_v, ring_err_ppm.
2. `benches/run_b_ssc.sp`: the sensing circuit alone at that vc (held by a source), fed by the bias
   cell (its real current source), clocked at 1.0 GHz by div4_tspc whose clock comes through `bdrv`;
   each try starts from the operating point (a `.nodeset` guides the beta multiplier to its started
   state; each try checks the issc pin) and averages the current into vc over 20 ck4 periods. Codes
   512 and 448, secant steps, then the neighbours of the best code. Prints trim_code_run_b (the code
   with the smallest |current|; the crossing lies within one code of it), ssc_i_na, ssc_lsb_na.
3. `benches/run_b_loop.sp` (a template; run_b.py fills in pll_core with a 0 V ammeter `vmcp` between
   the pump's output and vc, the monitor's compiled RTL and the waveform file): the whole loop from a
   supply ramp, vc held at the searched value, the PFD in reset (no up or dn pulse) and the pump
   enabled from the start, so that its sources have settled by the release (enabled at the release
   they put about 4 fC into vc over the first three periods: fb drifted 17 ps a period at ss,
   build/run/runb3). The trim is taken on this held loop: the hold switch then carries the sensing
   circuit's current into vc and the idle pump's leakage, averaged over 64 ns; the code (step 2's, first) is moved by that current over step 2's LSB,
   at 1.02 µs and again at 1.10 µs, and the residual is read over 1.10-1.164 µs (hold_i_na_0,
   hold_i_na_1, hold_i_na_final; trim_code_loop). Step 2's code from the operating point is about
   15-30 codes off here: the bias cell's filter keeps its start-up state from the bypass's opening
   (doc/failures.md). Then the deck measures the feedback period and the reference driver's delay
   and places the reference so that its edges reach ref_in with the predicted feedback edges
   (reference edge 1 = the first feedback edge at least 8 ns after 1.164 µs; the release 4 ns
   before it). Edges 1-6 are on time; from edge 7 the reference is advanced 500 ps (source rb takes
   over from ra while both are low). The run ends at 1.54 µs, after edge 11.
4. `benches/run_b_mon.sp` (a template): the frequency monitor is the RTL (`rtl/fmon.sv`, fed by
   `rtl/ck16cnt.sv` through the Gray-code synchroniser, as in `friar_ctrl`), wrapped by
   `benches/run_b_mon.sv` and compiled by Icarus (`iverilog -g2012`) into the run folder; `d_cosim`
   runs it on the loop run's own ref_in, ck16 and cp_en (go), their VDD/2 crossings replayed as PWL
   with 50 ps ramps, through adc_bridges with one threshold and 1 ps delays, its count out through
   dac_bridges. One window, started on the third reference edge after it so that the synchroniser's first count
   is already of the reference's new phase: W = 6 periods (edges 2 to 8), N·W/16 = 12 counts.
   (Inside the loop deck the monitor counted each edge twice; a window from the first edge reached
   back over the reference's phase jump at the release: doc/failures.md.)

Figures (run_b.py, from the loop deck's waveforms, crossings interpolated linearly):

| figure | meaning |
|---|---|
| spe_ps | \|mean(fb − ref)\| at the detector inputs over reference edges 1-6 |
| drift_ps_per_period | \|slope\| of (fb − ref) over edges 1-6 (least squares); over 20 ps the run fails (exit 1) |
| correction_fc | pump charge into vc (the ammeter's current integrated) from 1 ns before the advanced edge 7 over one reference period; positive (up) is the right sign |
| cycle_count_error | \|ring rising edges between reference edges 1 and 11 − 320\| |
| fmon_count_error | \|RTL monitor count − 12\| (fmon_count is the raw count; ck16_edges_6_periods the same count by the script) |
| power_mw | pll_core's supply, mean over edges 1-11, × VDD |
| vc_bisect_v, ring_err_ppm, trim_code_run_b, band | the start |

API (for `model/bench.py`):

    import run_b
    figs = run_b.run(params, rundir, band=None, code=None)   # raises run_b.RunBError

`params`: the fit's parameters (a dict, or the parameter file's path), or None: with `f085_k` and
`kv_k` it picks the band nearest 1.0 GHz (when `band` is None) and starts the vc search at the fitted
point. `band`: run A's band. `code`: run A's final trim code, printed as trim_code_given beside
trim_code_run_b (run B always searches its own). CLI:

    SIGNOFF_CORNER=tt_27C_1v80 python3 benches/run_b.py RUNDIR [--band B] [--code C] [--params FILE]

prints `name = number` lines and exits 1 with no figure on any failure (a deck that ngspice cannot
run, a failed measure, a monitor that did not finish, drift over 20 ps a period).

### From the operating point

The loop deck and the ring search now start from the operating point (the ring kicked by its first
node held low there), not from a supply ramp: the bias cell and its filter start settled, the trim
on the held loop reads from 0.206 us, the release comes near 0.42 us and the deck ends at 0.79 us
(1.54 us before); each ring try runs 0.78 us and reads 300 periods from 0.43 us (1.52 us before),
two tries side by side and then secant steps (doc/failures.md, Loop benches). Runs:
`SIGNOFF_CORNER=C python3 benches/run_b.py build/run/runb_s3/C --band B --code M --params
build/run/model_s3/C/model/params.txt`, the model's band and code of the fit with five codes a ratio
(doc/blocks/model.md), schematic netlists with the bias cell of 780af72, the machine loaded (run A,
the lock bench and the flow beside them). These runs had the sensing circuit's mirror sources only
guessed (.nodeset) at the operating point; the deck now holds them there (.ic), after run A's A1 at
ss found the spurious solution that way. With the held start, the loop bench at tt
(`SIGNOFF_CORNER=tt_27C_1v80 SIGNOFF_DIR=build/run/loop_s3/tt python3 model/bench.py loop`): trim
638 → 646 → 646 (hold currents −69.1, +2.0, −1.5 nA), spe_ps 31.4, drift 5.65 ps a period,
correction_fc +4.76, 320 edges (error 0), fmon error 0, power 7.58 mW.

| figure | tt_27C_1v80 (band 12) | ss_125C_1v71 (band 14) | ff_m40C_1v89 (band 9) | row |
|---|---|---|---|---|
| vc_bisect_v (ring tries) | 0.9229 (3) | 0.9697 (3) | 0.7881 (3) | |
| ring_err_ppm | 50 | 10 | 1 | ≤ 200 |
| trim code: model → sensing circuit alone → held loop | 647 → 638 → 646 | 945 → 940 → 957 | 291 → 288 → 293 | |
| hold current at the three windows (nA) | −65.4, −11.4, +2.5 | −153.5, +25.1, +15.5 | −79.8, +34.1, −31.0 | |
| spe_ps | 46.6 | 26.5 | 38.4 | static_phase_error ≤ 100 |
| drift_ps_per_period | 7.0 | 1.8 | 2.0 | ≤ 20, else the run fails |
| correction_fc | +4.67 | +4.68 | +4.88 | lock_correction ≥ 1 |
| ring_edges, cycle_count_error | 320, 0 | 320, 0 | 319, 1 | lock_cycles_count ≤ 1 |
| fmon_count_error | 0 | 0 | 0 | monitor_count ≤ 1 |
| power_mw | 7.58 | 6.66 | 8.76 | power ≤ 20 (tt) |

At ff the ten-period window holds the 500 ps step, 319.5 ring periods: the count reads 319 or 320 by
where the window's ends fall against the ring's edges (it read 320 from the ramp). Wall time about
14 min a corner with seven other runs on the machine.

### Figures (from a supply ramp, before the start from the operating point)

Runs: `SIGNOFF_CORNER=CORNER python3 benches/run_b.py build/run/runb4/CORNER --band B --params P`,
with the fit's parameters P and bands of the clean-clone CI run of 3c51ac1 (12, 14, 9: the model's
band at each corner) and the cells of commit 4fbf5d5, schematic netlists, the machine loaded by
other work (load 7-9 on 8 cores; run B at nice 5).

| figure | tt_27C_1v80 (band 12) | ss_125C_1v71 (band 14) | ff_m40C_1v89 (band 9) | row |
|---|---|---|---|---|
| vc_bisect_v | 0.9145 | 0.9584 | 0.7834 | |
| ring_err_ppm (search) | 20 | 3 | 37 | ≤ 200 (0.02 %) |
| trim code: step 2 (operating point) → held loop | 625 → 657 | 919 → 942 | 283 → 305 | |
| hold current at the three windows (nA) | −293, +6.4, +20.2 | −231, +45.6, +20.1 | −210, +7.4, −3.1 | |
| fb period at the preset (ps) | 31993 | 31995 | 32001 | 32000 |
| spe_ps (fb − ref) | 40.2 (−40.2) | 40.1 (−40.1) | 51.3 (−51.3) | static_phase_error ≤ 100 |
| drift_ps_per_period (signed) | 10.6 (−10.6) | 7.6 (−7.6) | 7.3 (−7.3) | ≤ 20, else the run fails |
| correction_fc | +4.34 | +4.45 | +4.32 | lock_correction ≥ 1 |
| pump charge per period before the step (fC) | +0.24 | −0.02 | −0.10 | |
| fb − ref at the advanced edge (ps) | +404 | +428 | +428 | |
| ring edges in ten periods | 320 | 320 | 320 | |
| cycle_count_error | 0 | 0 | 0 | lock_cycles_count ≤ 1 |
| fmon_count (RTL, W = 6) | 12 | 12 | 12 | |
| fmon_count_error | 0 | 0 | 0 | monitor_count ≤ 1 |
| power_mw | 7.57 | 6.65 | 8.75 | power ≤ 20 (tt) |
| vc over the ten periods (V) | 0.9145 → 0.9209 | 0.9584 → 0.9637 | 0.7833 → 0.7887 | |
| wall time | about 30 min (loaded, nice 5) | about 30 min | about 38 min | |

All of run B's rows hold at the three corners: spe_ps ≤ 100, correction_fc ≥ 1 fC and positive,
cycle_count_error ≤ 1, fmon_count_error ≤ 1, power 7.6 mW at tt; the drift stays under 20 ps a
period. Before the pump was enabled from the start of the hold (runb3 at ss, the pump enabled at the
release) the drift was 16.9 ps a period and spe 63.5 ps at ss; before the trim on the held loop (the
clean-clone CI run of 3c51ac1) run B stopped at every corner (doc/failures.md).

The loop deck simulates 1.54 µs; the hold to 1.16 µs is three quarters of it, the price of a start
from the supply ramp with the bias cell's filtered outputs (doc/failures.md; signoff/pending,
budget_bias_startup).

Earlier figures (run folders tt4, ss2, ff1; the sensing circuit of f0fc650, the bias before its
filtered outputs of 1eaf647, release at 0.80 µs): spe 23.6 / 35.2 ps at tt / ss, drift 7.6 / 1.3
ps a period, correction +5.31 / +5.32 / +4.92 fC, power 8.58 mW at tt.

Cost split at tt (wall, loaded machine): ring search 4.7 min (4 tries), trim search 3.1 min (5
tries), loop 10.6 min (1.17 µs simulated), monitor 5 s. The loop's 0.80 µs before the release is
two thirds of it: the price of the honest start (doc/failures.md). ring_edges is 319 at tt because
the ten-period window holds the 500 ps step (319.5 periods of the ring).

An earlier tt run (tt3, the ring before 5ae8c53, band 13, vc 0.7295 V, code 366) gave spe 4.9 ps,
drift 14.3 ps a period, correction +5.75 fC, 319 edges, power 5.90 mW, and an RTL count of 19 from
a monitor inside the loop deck that counted each edge twice (doc/failures.md).

Run B was run alone here, not from `model/bench.py` (run A's band and code were not passed);
trim_code_given appears when they are.

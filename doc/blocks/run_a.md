# run A: the settling run of the loop bench

Script `benches/run_a.py`; decks `benches/run_a_ring.sp` (the ring fit) and `benches/run_a.sp`
(the loop), both templates that the script fills in; behavioural ring and dividers
`spice/behav/osc_runa.spice`, the level above the leaves `spice/behav/pll_core_runa.spice`; the
logic's wrapper for `d_cosim` `benches/run_a_ctrl.sv` (around `rtl/pemon.sv`).
Architecture: "Benches and CI", run A; design review F7, F9, F10 (and F5 for the clock inputs).

## What it runs

Transistor `bias`, `pfd`, `bbpd`, `cp`, `ssc`, `cp_mim`, `vcset` and `vcmon` with the wire loads of
`spice/pll_core.spice`, N = 32; the ring and the dividers behavioural; the phase-error monitor of
the RTL through `d_cosim` (Icarus, `simulation="ivlng"`).

1. **Ring fit** (`run_a_ring.sp`, one transient): the transistor ring with the loop's loads
   (`div4_tspc` on ck with 15 fF on ck4 and 4 fF on ck2, `outbuf` driving 0.5 pF of
   `cap_mim_m3_1`), its band fixed, vc stepped through a staircase: seven fit points from
   min(v_lock, v_park) − 0.08 V to max(v_lock, v_park) + 0.08 V, three check points halfway
   between fit points, and the first point again. The first point is held 300 ns, the others
   60 ns, each read after 20 ns (ck rising edges at VDD/2). A cubic in (vc − v_lock) is fitted
   to the seven points. Printed: `ring_fit_err_pct` (the cubic's worst error at the fit and check
   points), `ring_drift_pct` (the repeat of the first point against its first reading: the
   transistor ring's own drift over the run), `kv_hz_per_v` (the cubic's slope at the lock point,
   the transistor ring's Kv for the spur), `v_lock_ring_v`. The same run measures the transistor
   divider's delays (ck fall → ck2 rise and fall, ck2 fall → ck4 rise and fall), which the
   behavioural dividers take.
   The band is the model's (`model/loop.py` `solve(p, 32)["band"]`); without fitted parameters
   the script runs every band at the park voltage and takes the one nearest 1 GHz.
2. **Behavioural ring and dividers** (`osc_runa`): the phase in cycles is
   θ = f0·t + ph, where a 1 F integrator collects f(vc) − f0 (f from the cubic; beyond the fit's
   span, the slope at the lock point) from the release on. Before the release the ring runs at
   f0 = 1 GHz, so the feedback edges fall at known times and the reference is placed against them
   with no stop in the run. ck falls at whole cycles; ck2, ck4, fb (/32, locked to ck4) and ck16
   are tanh-edged squares of θ with the transistor divider's delays, each through a pair of kit
   inverters (`osc_runa_buf`: real edges and a real source impedance into the sensing circuit,
   the PFD, the bang-bang flop and the logic; F5). The reference comes from an ideal tanh-edged
   source through the same inverter pair. The ring's vc gate (35 fF) is a capacitor on vc.
3. **Loop deck** (`run_a.sp`, one transient from a supply ramp, every event timed by the script):
   park (vc held by `vcset`, the sensing circuit's `set` high, PFD in reset, pump off) until
   0.6 µs; release 4 ns before a feedback edge with the reference's edge 2 ns before it at the PFD
   inputs (`start_offset_ns`); lock at the trim's reset code (512) for 2.5 µs; the model's
   predicted code written as a stored calibration (`trim_code_written`, `model/loop.py`
   `solve(p, 32)["trim_code"]`); two reference periods later the monitor's search around it:
   steps of 8, 4, 2 and 1 codes, each decision after 12 periods of settling and 16 votes of the
   transistor bang-bang flop (pemon's defaults; F9), 3.84 µs; then 17 periods after trim; then the
   reference advanced by 500 ps (its phase jumps between two of its edges); 1.2 µs of response.
   About 8.8 µs simulated in all.

## Figures (names printed by `run()` and the CLI)

| name | what |
|---|---|
| `band_run_a`, `v_lock_ring_v`, `kv_hz_per_v` | the band; vc where the fitted ring gives 1 GHz; its Kv there |
| `ring_fit_err_pct`, `ring_drift_pct` | the fit's worst error (F7: 0.05 %); the ring's drift during the fit run |
| `vc_park_pull_mv` | largest distance of vc from the vcset tap (0.4723 VDD), 32 ns means from 0.35 µs to the release (row vc_park, ≤ 20 mV) |
| `start_offset_ns` | first feedback edge minus first reference edge after the release, at the PFD inputs |
| `freq_error_ppm`, `fout_hz` | mean output frequency over the last 16 reference periods before the write, against 1.0 GHz |
| `spe_before_trim_ps` (`_signed_ps`: fb − ref) | mean phase error at the detector inputs over the last 8 periods at code 512 |
| `trim_code_written`, `trim_code_run_a`, `trim_code_reset` | the model's predicted code as written, the code after the search, the code before the write (512) |
| `spe_run_a_ps` (`_signed_ps`), `spe_run_a_drift_ps` | run A's own after-trim error over 16 periods (the row static_phase_error reads run B) and its spread |
| `ripple_hK_uv`, `ref_spur_hK_dbc`, `ref_spur_dbc` | vc ripple at K × 31.25 MHz, K = 1..8 (up to the /4 clock), from the FFT of vc over the 16 whole periods after trim (linear trend removed); spur_K = 20 log10(Kv A_K / (2 f_K)); the largest |
| `step_error_pct` | largest difference between the transistor and the model's phase-error responses to the 500 ps step, in % of the step (row model_match, ≤ 20 %) |
| `fn_run_a_mhz`, `zeta_run_a`, `step_fit_rms_ps` | fn and ζ of the transistor response (least squares of the same second-order form), and the fit's residual |
| `fn_model_mhz`, `zeta_model` | the model's, for comparison |
| `vc_min_v`, `vc_max_v`, `vc_after_trim_v`, `vc_lock_reset_v` | where vc went (the fitted ring is a cubic only inside its span) |
| `ring_fit_minutes`, `loop_deck_minutes`, `loop_deck_min_per_us` | cost |

A missing waveform, a deck that fails, a written code the monitor did not take, a search that has
not ended by its time, a code that moves after it, or a response that cannot be read stops the run
(`RunAError`, exit 1). A loop that does not lock is a figure (`freq_error_ppm`), not an exception.

## Interface

    from benches import run_a      # or: sys.path.insert(0, "benches"); import run_a
    figs = run_a.run(params, rundir)    # params: model/fit.py's dict; returns {name: float}

    SIGNOFF_CORNER=tt_27C_1v80 python3 benches/run_a.py build/run/run_a/tt [--params FILE]
    python3 benches/run_a.py RUNDIR --analyse-only --params FILE   # the figures again from RUNDIR's waveform

Without `--params` the CLI runs `model/fit.py`'s `fit()` in RUNDIR/fit first. Under signoff the
decks get `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` through `model/spicerun.py`.

## Results

Runs (one ngspice thread each, this machine shared with other jobs, load average about 12 on 8
cores): `SIGNOFF_CORNER=CORNER python3 benches/run_a.py build/run/run_a/tt_first --params
build/run/run_a/fit_tt/params.txt`, and the same with `ss_125C_1v71` and the ss parameter file.
The parameter files are `python3 model/fit.py build/run/run_a/fit_CORNER` of the same netlists.
Netlists of commit f0fc650 (the rebuilt sensing circuit; the first-cut ring, before commit
5ae8c53), a ring fit with 22 × 22 µm of MIM on the buffer (about 1 pF; now 15.66 µm, 0.5 pF),
the fixed timeline of four decisions (29 periods each). tt ran to its end; at ss the monitor's
search had not ended by the spur window (its walk, see doc/failures.md), so the ss figures below
the search are not there: "—".

| figure | tt_27C_1v80 | ss_125C_1v71 | limit / note |
|---|---|---|---|
| band_run_a (the model's) | 12 | 14 | |
| v_lock_ring_v (this fit) / the model's vc_lock | 0.9255 / 0.9134 | 0.7848 / 0.7609 | F7: the two rings 0.44 % (tt), 0.7 % (ss) apart |
| kv_hz_per_v | 349 MHz/V | 291 MHz/V | |
| ring_fit_err_pct (fit and check points) | 0.047 (read again from the run's waveform; the run printed 0.064, the drift then counted in) | not printed; the drift 0.14 | 0.05 (F7); the tt fit points alone 0.003 |
| ring_drift_pct | 0.064 | 0.14 | the transistor ring's own creep during the fit run |
| vc_park_pull_mv | 0.09 | 0.12 | ≤ 20 (row vc_park) |
| start_offset_ns | 2.10 | 1.95 | 2 ns planned |
| freq_error_ppm (last 16 periods before the write, 3.1 µs) | 34 | 215 | ≤ 1000 (row lock); ss still rings: the phase error moved 1.09-1.34 ns from 1.0 to 3.1 µs |
| spe_before_trim_ps (fb late) | 4038 | 1235 | printed (stretch ≤ 100) |
| trim codes: written → after the search | 632 → 640 (steps 632, 640, 644, 642, 641, 640) | 524 → walked to 545 at 8.70 µs, fb still 192 ps late at 544 | |
| spe_run_a_ps (16 periods after trim) | 14.4 (spread 2.9) | — | run A's own; the row reads run B |
| ref_spur_dbc (largest, at 31.25 MHz) | −61.0 | — | ≤ −32 (row ref_spur) |
| ripple at k = 1..8, µV | 159, 30, 66, 16, 41, 7, 36, 155 | — | 250 MHz is the sensing circuit's own sharing |
| step_error_pct | 7.3 | — | ≤ 20 (row model_match) |
| fn, ζ of the transistor response / the model's | 1.22 MHz, 0.56 / 1.13 MHz, 0.59 | — | fit residual 14 ps rms |
| cost: ring fit / loop deck | 1.2 min / 42.6 min (8.78 µs, 4.9 min per µs) | 1.3 min / about 44 min | plan 1.5-2 min per µs |

The tt fn and ζ are the same response fitted again in ps after the run (the run itself printed the
solver's start values, 1.59 MHz and 0.70: doc/failures.md).

With the ring of commit 5ae8c53 (lightly starved), the timeline that follows the logic (the step
18 periods after the search's end, the stop 38 later) and pemon of commit 18ac27e:

- **tt** (`build/run/run_a/tt`, the command above): the parameter file of the first-cut ring
  (band 12, stored code 632, as above), and the ring fit read 20 ns after each step. That ring
  follows a vc step with a time constant near 10 ns (tt, band 12, 0.85 → 0.95 V: 973.3 MHz, then
  983.9, 997.5, 1003.4, 1005.7 MHz in the first four 10 ns windows, 1006.8 MHz after 100 ns, then
  0.03 % per µs; scratch ring-only run build/run/run_a/vcstep.sp), so this fit is off by 0.41 %:
  this run's behavioural ring is not the transistor one to F7's 0.05 %. The fit now steps vc in
  rising order and reads each point 50 ns after its step.
- **ss** (`build/run/run_a/ss2`): the parameter file fitted again on this ring
  (`model/fit.py build/run/run_a/fit2_ss`) and the new fit order.

| figure | tt (first-cut ring's parameters) | ss (parameters of this ring) | limit / note |
|---|---|---|---|
| band_run_a; v_lock_ring_v / the model's vc_lock | 12; 0.9307 / 0.9134 | 14; 0.9536 / 0.9330 | |
| kv_hz_per_v | 338 MHz/V | 303 MHz/V | |
| ring_fit_err_pct; ring_drift_pct | 0.41; 0.39 | 0.0055; 0.105 | 0.05 (F7) |
| vc_park_pull_mv | 0.09 | 0.12 | ≤ 20 |
| start_offset_ns | 2.11 | 2.18 | |
| freq_error_ppm | 68 | 1.8 | ≤ 1000 |
| spe_before_trim_ps | 4262 | 9484 (code 512's V_eq far below 0.95 V at ss) | printed |
| trim codes: written → after the search (search time) | 632 → 648 (3.36 µs) | 815 → 835 (5.54 µs: steps, then the walk) | |
| spe_run_a_ps (spread over 16 periods) | 6.8 (11.2) | 15.0, fb early (19.4) | run A's own |
| ref_spur_dbc | −60.6 | −58.8 | ≤ −32 |
| ripple at k = 1..8, µV | 172, 23, 69, 15, 44, 6, 36, 158 | 236, 29, 90, 18, 54, 11, 40, 115 | |
| step_error_pct | 7.1 | 9.3 | ≤ 20 |
| fn, ζ: transistor / model | 1.19 MHz, 0.54 / 1.13 MHz, 0.59 | 1.12 MHz, 0.61 / 1.00 MHz, 0.61 | fit residual 7 (tt), 23 (ss) ps rms |
| cost: ring fit / loop deck | 2.2 min / 30.5 min (8.34 µs, 3.7 min per µs) | 1.6 min / 34.8 min (10.51 µs, 3.3 min per µs) | |

At ss vc rose to 1.052 V during the acquisition (park at 0.808 V, lock at 0.954 V), above the
fit's span (up to 1.010 V), where the behavioural ring goes on with the lock point's slope; the
figures after trim and the step stay inside the span (vc 0.93-0.98 V). At ss the search walked
20 codes above the stored 815 (the model's ring puts 1 GHz 20 mV lower than this fit again) and
ended at a reversal, inside its reach; at tt (first-cut ring's parameters) it ended at 648, 16 above the stored code.

## Cost

The loop deck costs 3.7-4.9 minutes of one core per simulated µs (tt and ss, on a machine shared
with other jobs; about 480 transistors, ngspice's `trtol` at 1 because of the XSPICE devices; with
7 it was 40 % faster and moved the sensing circuit's charge: doc/failures.md). A run is 8-10.6 µs
(the search takes 87-172 periods), so run A takes 30-55 minutes a corner: over the plan's
1.5-2 minutes per µs and the loop bench's 25 minutes a corner. The ring fit is 1-3 minutes.
Not run: ff; tt with parameters fitted on the present ring; any mismatch.

## Open

- Cost (above): the whole bench at a corner is not inside CI's budget.
- The model's ring (model/fit.py's fit_ring_tb) and this fit disagree by 0.4-0.7 % in f at the
  same vc; the stored code it predicts was 16-31 codes short in these runs, against the ±15 codes
  the search reaches in steps and 6 more in its walk.
- The transistor ring creeps 0.06-0.14 % during the fit run (and 0.1 % over 1.4 µs); the fit's
  0.05 % holds for the cubic at its points, not against that creep.
- The behavioural dividers take the divider's delays at the lock point only, and have no reset;
  ck4 into the sensing circuit carries 10 fF for div678 and div4_mon instead of their inputs.
- pemon's parameters are its defaults as compiled at the run's start (`rtl/pemon.sv` changed
  during the first runs: tt_first and ss_first ran the version of commit 4d31c8d).

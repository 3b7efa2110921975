# run A: the settling run of the loop bench

## 1. Circuit

Run A is the loop of N = 32 with the transistor `bias`, `pfd`, `bbpd`, `cp`, `ssc`, `cp_mim`,
`vcset` and `vcmon` of `spice/pll_core.spice` (with their wire loads) around a behavioural ring and
behavioural dividers (`spice/behav/osc_runa.spice`, level above in
`spice/behav/pll_core_runa.spice`). The phase-error monitor `rtl/pemon.sv` runs in Icarus through
`d_cosim` inside `benches/run_a_ctrl.sv`. Every clock into a transistor block passes through a pair
of kit inverters, so the sensing circuit, the PFD and the flop see real edges and a real source
impedance. Script `benches/run_a.py`; decks `benches/run_a_ring.sp`, `benches/run_a_cal.sp` and
`benches/run_a.sp` (one template, two decks).

## 2. Sequence

Each step uses the corner's fitted parameters (`model/fit.py`) and runs one ngspice thread.

1. **Ring fit.** The transistor ring with its loads (`div4_tspc`, `outbuf` into 0.5 pF) in the
   model's band, vc stepped through seven fit points and three check points around the lock point.
   A cubic f(vc) in (vc − v_lock) is fitted (`ring_fit_err_pct`), and the divider's delays from
   the falling ck edge are measured at VDD/2.
2. **ck4 as the sensing circuit sees it.** `run_a_cal.sp` clocks three copies of the sensing
   circuit at 1 GHz at the code to be written: one on `div4_tspc`, one on the behavioural dividers
   with the measured delays, one with the behavioural ck4 falling 40 ps earlier. The fall of the
   behavioural ck4 moves by the time that makes its V_eq equal to the transistor divider's
   (`ck4_fall_trim_ps`). The charge window follows ck4 through the circuit's skewed input inverter,
   so equal delays at VDD/2 with other edge shapes had left V_eq 5-13 mV high.
3. **A1, acquisition.** vc parked by `vcset`, released 4 ns before a feedback edge with the
   reference 2 ns ahead, locked for 2.0 µs at the reset code 512 (bits from sources). The lock
   (`freq_error_ppm`, last 16 periods) and the before-trim error (`spe_before_trim_ps`, last 8
   periods, which must lie within 20 ps + 1 % of the 8 before) are read.
4. **A2, stored calibration and search.** The model's balance code at the fitted ring's 1 GHz vc
   is written (`trim_code_written`) and vc is held there until the release at 0.25 µs with the
   reference at zero offset. The monitor then searches ±8 codes around it (steps 8, 4, 2, 1, then
   one code at a time while the decisions keep their direction). The wrapper holds the code for
   64 periods after its last change, then advances the reference by 500 ps, and the deck stops
   26 periods later.
5. **Settled window.** `spe_ps` is the magnitude of the mean fb − ref at the detector inputs over
   16 periods that start 40 periods after the last code change, and `spe_drift_ps` is the
   least-squares slope over them. Where the slope exceeds 0.3 ps a period, the window opens one
   period later, up to 8 periods. Past that, the run fails. The reference spur comes from vc over the
   same 16 periods: the ripple at each multiple of 31.25 MHz up to the ÷4 clock, times the ring
   fit's Kv.
6. **Step.** The response to the 500 ps step is compared with the model's (`step_error_pct`), and
   fn and ζ are fitted to the transistor response.

## 3. Figures

Each figure is printed under its own name. The loop bench prints the row figures under their row
names (`model/bench.py`).

| name | meaning |
|---|---|
| `freq_error_ppm` | A1, mean output frequency over the last 16 periods against 1.0 GHz (row lock) |
| `spe_before_trim_ps` | A1, mean phase error at the reset code (stretch row) |
| `spe_ps`, `spe_signed_ps`, `spe_drift_ps`, `spe_window_periods` | A2, the settled window after the search (row static_phase_error) |
| `trim_code_written`, `trim_code_run_a`, `trim_code_model_error` | the model's balance code, the search's end, their distance |
| `ck4_fall_trim_ps`, `cal_veq_divider_v`, `cal_veq_behavioural_v` | step 2 |
| `ref_spur_dbc`, `ref_spur_hK_dbc`, `ripple_hK_uv` | row ref_spur and its harmonics |
| `step_error_pct`, `fn_run_a_mhz`, `zeta_run_a` | row model_match and the fitted response |
| `vc_park_pull_mv` | A1, largest distance of vc from the vcset tap while parked (row vc_park) |

## 4. Results

The figures below are from the loop bench in the clean-clone CI run of 23ce2bf (`.ci/run` in a
fresh clone with an empty HOME), schematic netlists with their `cw_*` wire loads. The DAC's DNL in
that run's fit is 1.24 / 2.29 / 1.14 LSB at tt / ss / ff.

| figure | tt | ss | ff |
|---|---|---|---|
| `trim_code_written` (model) | 648 | 953 | 297 |
| `trim_code_run_a` (search's end) | 651 | 953 | 299 |
| `trim_code_model_error` (at most 4) | 3 | 0 | 2 |
| `spe_ps` (row limit 100 ps) | 62.6 | 0.4 | 43.5 |
| `spe_signed_ps` | −62.6 | +0.4 | −43.5 |
| `spe_drift_ps` a period (at most 0.3) | 0.045 | 0.010 | 0.157 |
| `spe_window_periods` | 41.9 | 40.9 | 40.9 |
| `ck4_fall_trim_ps` | 15.8 | 11.6 | 18.4 |
| `cal_veq_divider_v`, `cal_veq_behavioural_v` | 0.9138, 0.9202 | 0.9624, 0.9673 | 0.7821, 0.7887 |
| `freq_error_ppm` (row limit 1000) | 3.5 | 101.3 | 143.3 |
| `spe_before_trim_ps` (stretch, at most 100) | 4278 | 12174 | 6592 |
| `ref_spur_dbc` (row limit −32) | −68.3 | −82.7 | −68.4 |
| `step_error_pct` (row limit 20) | 13.8 | 12.5 | 9.8 |
| `fn_run_a_mhz`, `zeta_run_a` | 1.310, 0.624 | 1.017, 0.517 | 1.229, 0.459 |
| model fn (MHz), ζ | 1.080, 0.647 | 0.973, 0.661 | 1.156, 0.509 |
| search after the release | 4.97 µs | 3.33 µs | 4.42 µs |

The search ends within three codes of the written code at every corner, so the model's balance
(the pump's charge at zero offset, the flop's decision point and the DAC code by code) holds run
A's loop. The settled offset is at most 62.6 ps, about two codes at the 23.7-27.6 ps a code that
the whole loop showed at ss. The search stops at the first reversal of the flop's decisions; why it
stops two codes from the flop's centre at tt was not examined.

## 5. The whole transistor loop at two codes

`make lock-corners` (`benches/lock_corners.py`) runs the whole transistor loop of
`benches/run_b_loop.sp` from the operating point at two fixed codes for 3.1 µs after the release,
with the reference at zero offset and no step, and reads the mean fb − ref over the last 16
periods. It was run at ss only, on 6a42c55 (the phase generator before its widening), from the fit
of a loop bench run at ss on the same commit. In that run run A wrote code 940 and its search
ended there (spe_ps 54.4 ps on its behavioural ring's vc, 0.9601 V), and run B's held loop
trimmed to 967.

| run | codes | settled offset | drift a period | loop's vc |
|---|---|---|---|---|
| the model's code ±5 | 954, 964 | −263.0, −539.5 ps | +0.19, −0.16 ps | 0.9666, 0.9668 V |
| either side of the first pair's balance | 940, 949 | +78.1, −135.1 ps | −2.20, −1.06 ps | 0.9667, 0.9667 V |

The first pair gives 27.6 ps a code and a balance at code 944.5 (extrapolated). The second pair
brackets it, with 23.7 ps a code and the balance at code 943.3. Both runs still drift by 1-2 ps a
period at the end of their 3.1 µs, so that balance is good to about a code. The model's code is 959
at the ring search's vc (0.9698 V) and 953 at the vc where the whole loop settles (0.9667 V).
Against the whole transistor loop the model therefore sits about 10 codes high at ss, while it
holds run A's loop to 0 codes. The held-loop trim, taken with the PFD in reset, is 24 codes above
the balance. Each pair took 27-30 minutes of wall time, its two runs side by side with other runs.

## 6. Cost

Run A's cost at each corner in the same CI run (one core a deck, beside the other benches) is given
in the table below. A1 and A2 run side by side after the ring fit and the calibration.

| step | tt | ss | ff |
|---|---|---|---|
| ring fit | 1.4 min | 1.2 min | 1.2 min |
| calibration (`run_a_cal.sp`) | 1.2 min | 1.1 min | 1.3 min |
| A1, 2.22 µs | 23.3 min | 22.3 min | 23.6 min |
| A2 | 30.0 min for 7.67 µs | 21.7 min for 6.03 µs | 37.4 min for 7.12 µs |
| run A in all | 32.8 min | 24.8 min | 40.2 min |

A2's length is the search plus 64 periods of hold, the settled window and 26 periods after the
step.

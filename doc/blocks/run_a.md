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

RESULTS_TABLE

## 5. The whole transistor loop at two codes

LOCK_CORNERS

## 6. Cost

COST

# run B and the lock bench: the whole transistor loop

## 1. Circuit

Both benches run `spice/pll_core.spice` with every block as transistors (schematic netlists with
their `cw_*` wire loads), N = 32. Every clock and control input (ref_in, cp_en, pfd_rst) comes from
an ideal source through 50 Ω and two kit inverters on their own supply, so the reference reaches
the detector with real edges and `power_mw` is the loop's alone. Static straps (band, trim, ratio,
dsm, en, vc_set) are tied to a rail. KLU, a 40 ps largest step and one ngspice thread are used.

## 2. The lock bench

`benches/lock.sp` (row lock_typical, tt) starts from the operating point with band 12 and vc held
at the band's 1.0 GHz point by a 100 Ω bench switch, the PFD in reset and the pump off. The release
comes 4 ns before a feedback edge with the reference's first edge 2 ns ahead, and the trim stays at
its reset code 512. The deck prints `freq_error_ppm` (last 16 periods), `spe_before_trim_ps`,
`power_mw` (the buffer into its 0.5 pF of kit MIM) and `vc_lock`, and writes `lock_wave.txt` for
`benches/plot_lock.py`. `make lock` runs it and the plot.

## 3. Run B

`benches/run_b.py` runs four decks through `model/spicerun.py`.

1. `run_b_ring.sp`: a secant search on vc for 1.0 GHz within 100 ppm in run A's band, the ring with
   its loop loads.
2. `run_b_ssc.sp`: the sensing circuit alone at that vc, fed by the bias cell and clocked by
   div4_tspc, for the code of zero mean current into vc.
3. `run_b_loop.sp`: the whole loop from the operating point, vc held at the searched value while the
   trim is taken on the held loop (the hold switch's current over the LSB, twice), then released
   4 ns before reference edge 1 with the reference at zero offset. Edges 1-6 are on time and from
   edge 7 the reference is advanced 500 ps. `fixed` and `nostep` (parameters of the template) keep
   the code and leave out the step for `benches/lock_corners.py`.
4. `run_b_mon.sp`: the RTL frequency monitor (`rtl/fmon.sv` in Icarus through `d_cosim`) counts the
   loop's own ck16 over 6 periods.

The figures are listed in the table below.

| figure | meaning |
|---|---|
| `spe_start_ps` | \|mean(fb − ref)\| over edges 1-6, where the bench placed the reference (not the loop's static phase error, which is run A's) |
| `drift_ps_per_period` | \|slope\| of fb − ref over edges 1-6; over 20 ps the run fails |
| `correction_fc` | pump charge into vc over the period after the advanced edge 7 (row lock_correction) |
| `cycle_count_error` | \|ring edges between edges 1 and 11 − 320\| (row lock_cycles_count) |
| `fmon_count_error` | \|RTL monitor count − 12\| (row monitor_count) |
| `power_mw` | pll_core's supply over edges 1-11 × VDD (row power) |

## 4. Results

The figures below come from the loop bench in the clean-clone CI run of 23ce2bf, as run A's
(doc/blocks/run_a.md, section 4).

| figure | tt | ss | ff |
|---|---|---|---|
| held-loop trim (`trim_code_loop`) | 657 | 979 | 304 |
| `spe_start_ps` (fb − ref) | −25.7 | −29.5 | −47.8 |
| `drift_ps_per_period` (at most 20) | 2.76 | 2.63 | 8.60 |
| `correction_fc` (at least 1) | 4.23 | 4.52 | 3.80 |
| `cycle_count_error` (at most 1) | 0 | 0 | 0 |
| `fmon_count_error` (at most 1) | 1 | 0 | 0 |
| `power_mw` (at most 20) | 7.67 | 6.74 | 8.86 |

The held-loop trim is taken with the PFD in reset, so it leaves out the pump's charge at zero
offset and the flop's decision point. At ss the whole loop run on at fixed codes balances near code
943 on 6a42c55 (doc/blocks/run_a.md, section 5), 24 codes below that commit's held-loop trim.

# Crossings: the blocks beyond the three corners

The specification's three corners pair slow devices with heat and high resistors and capacitors
(ss_125C_1v71) and fast devices with cold and low ones (ff_m40C_1v89), so some effects cancel
there. The crossings take the pairs apart. Each block's shortest bench runs once at each of:

| crossing | devices | temperature | supply | resistors and capacitors |
|---|---|---|---|---|
| `ss_m40C_1v71` (slow and cold) | ss | -40 C | 1.71 V | high |
| `ff_125C_1v71` (fast and hot at low supply) | ff | 125 C | 1.71 V | low |
| `ss_125C_1v71_rclo` (passives against transistors) | ss | 125 C | 1.71 V | low |
| `ff_m40C_1v89_rchi` (passives against transistors) | ff | -40 C | 1.89 V | high |
| `ff_125C_1v89` (fast and hot at high supply) | ff | 125 C | 1.89 V | low |

The kit headers come from `tools/kit_header.sh NAME` (build/kit/NAME.spice), in the same form as
the three corners'. Command: `make crossings`, which runs `benches/crossings.sh` (every block at
every crossing, two ngspice at a time, one thread each, through `model/spicerun.py`; run folders
`build/run/crossings/NAME/`). The script judges each block's key figures against its budget
(architecture.md's blocks table, and the specification's rows for the ring's band plan) and
writes the table below to `build/run/crossings/crossings.md`; it exits 1 when a deck fails or a
judged figure is missing, 2 when every deck ran and a budget is missed.

Benches: `pfd_tb`, `bbpd_tb`, `cp_tb`, `bias_tb`, `cp_mim_tb`, `vcset_tb`, `vcmon_tb` with
`vcmon_kick_tb`, `div4_tspc_tb`, `div678_tb`, `div4_mon_tb`, `outbuf_tb` (benches/blocks/, with
the real input drivers of design review F5), `ring_tb` and the sign-off band-plan deck
`benches/osc.sp` for the ring (its cells ring, div4_tspc, outbuf included by the script), and
`ssc_phases_tb` for the sensing circuit (its phases on the divider's own clocks). The loop is the
model bench (`model/bench.py model`: the fit at the crossing, the loop equations, the real-number
loop's lock time, and the noise budget at the slow crossings), judged against the specification's
rows peaking, bandwidth and lock_time. The fast, hot, low-supply case `ff_125C_1v71` has since
become a corner of the sign-off run, where the oscillator and model benches judge their rows.

## Results

Runs: `make crossings` (`benches/crossings.sh`) on the netlists of commit 7331446 for every block
but the ring; the ring, redrawn in commit 5ae8c53 while that run went on, again with
`benches/crossings.sh ring` on the netlists of 5ae8c53. Each cell is the figure the bench printed
and, where the figure has a budget, ok or **FAIL** against it. Schematic netlists with their `cw_*`
wire loads, no extraction. The exit status of the first run was 1 (the first-cut ring's decks
failed at `ss_m40C_1v71`, entry 6 below); the ring's run exited 0.

| block | figure | budget | ss_m40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclo | ff_m40C_1v89_rchi |
|---|---|---|---|---|---|---|
| pfd | reset_ps | reset >= 150 ps | 530.6 ok | 358.8 ok | 495.9 ok | 301.1 ok |
| pfd | skew_rise_ps | up/dn skew <= 20 ps | 0 ok | 0 ok | 0 ok | 0 ok |
| pfd | deadzone_gain_min | no dead zone (gain 2-20 ps >= 0.8) | 0.8989 ok | 1.055 ok | 1.08 ok | 0.968 ok |
| pfd | deadzone_gain_max | gain 2-20 ps, highest (printed) | 1.343 | 1.166 | 1.137 | 1.105 |
| pfd | transfer_residual_max_ps | departure from slope 1 (ps, printed) | 6.353 | 5.951 | 7.776 | 3.754 |
| pfd | rst_up_max_v | rst holds up low | 0.000122 ok | 0.0004789 ok | 0.0002335 ok | 0.0001745 ok |
| pfd | rst_dn_max_v | rst holds dn low | 0.0001267 ok | 0.0004865 ok | 0.0002365 ok | 0.0001774 ok |
| pfd | meas_failures | all measured | 0 ok | 0 ok | 0 ok | 0 ok |
| bbpd | bbpd_offset_abs_ps | offset <= 30 ps | 0 ok | 0 ok | 0 ok | 0 ok |
| bbpd | wrong_decisions | no wrong decision | 0 ok | 0 ok | 0 ok | 0 ok |
| bbpd | preset_failures | presets set | 0 ok | 0 ok | 0 ok | 0 ok |
| bbpd | meas_failures | all measured | 0 ok | 0 ok | 0 ok | 0 ok |
| cp | mismatch_pct_n24 | mismatch <= 5 % | 0.2897 ok | 0.595 ok | 0.6963 ok | 0.2147 ok |
| cp | mismatch_pct_n28 |  | 0.2878 ok | 0.6147 ok | 0.7155 ok | 0.2167 ok |
| cp | mismatch_pct_n32 |  | 0.2899 ok | 0.6377 ok | 0.7352 ok | 0.2189 ok |
| cp | mismatch_pct_n32_1v71 |  | 0.2899 ok | 0.6377 ok | 0.7352 ok | 0.2702 ok |
| cp | spread_up_pct_n32_1v71 | within 10 % over the window at 1.71 V | 0.0603 ok | 0.5163 ok | 0.7338 ok | 0.03221 ok |
| cp | spread_dn_pct_n32_1v71 |  | 0.2673 ok | 0.5995 ok | 0.648 ok | 0.2549 ok |
| cp | q_edge_max_fc | <= 5 fC per edge | 0.716 ok | 1.306 ok | 1.124 ok | 1.054 ok |
| cp | iup_n32_0v85 | Icp N = 32 (uA) | 9.327 | 9.374 | 9.364 | 9.355 |
| cp | q_cycle_fc_0v85 |  | -0.0497 | 0.396 | 0.2104 | 0.3487 |
| bias | t_start_vdd_us | starts <= 1 us from VDD | 0.406 ok | 0.3378 ok | 0.2991 ok | 0.3815 ok |
| bias | t_start_en_us | starts <= 1 us from en | 0.3275 ok | 0.2645 ok | 0.2401 ok | 0.2993 ok |
| bias | icp_err_pct | spread printed | -30.66 | 52.52 | 69.14 | -33.64 |
| bias | issc_err_pct |  | -31.95 | 53.88 | 72.92 | -35.71 |
| bias | ibias_err_pct |  | -30.98 | 53.45 | 71.06 | -34.26 |
| cp_mim | cp_mim_c_pf | Cp (pF) | 2.243 | 1.769 | 1.769 | 2.243 |
| cp_mim | cp_mim_c_dev_pct | +-11 % at the cap corners | 12.15 **FAIL** | -11.55 **FAIL** | -11.55 **FAIL** | 12.15 **FAIL** |
| vcset | vcset_t_from_0_ns | into the window <= 0.3 us | 98.02 ok | 64.68 ok | 72.01 ok | 44.95 ok |
| vcset | vcset_t_from_vdd_ns |  | 85.82 ok | 30.91 ok | 30.27 ok | 116.2 ok |
| vcset | vcset_hold_err_2ua_mv | hold <= 20 mV at 2 uA | 22.03 **FAIL** | 15.03 ok | 14.97 ok | 17.88 ok |
| vcset | vcset_vc_settled_v | park voltage | 0.8069 | 0.8069 | 0.8035 | 0.8961 |
| vcset | vcset_power_on_uw | power < 50 uW with vcmon (missed at the corners) | 89.84 **FAIL** | 103.2 **FAIL** | 109.6 **FAIL** | 103.2 **FAIL** |
| vcmon | vcmon_th_hi_up_v | 1.15 V +- 30 mV | 1.097 **FAIL** | 1.097 **FAIL** | 1.097 **FAIL** | 1.212 **FAIL** |
| vcmon | vcmon_th_hi_down_v |  | 1.093 **FAIL** | 1.093 **FAIL** | 1.093 **FAIL** | 1.209 **FAIL** |
| vcmon | vcmon_th_lo_up_v | 0.55 V +- 30 mV | 0.5248 ok | 0.5246 ok | 0.5246 ok | 0.5795 ok |
| vcmon | vcmon_th_lo_down_v |  | 0.5207 ok | 0.5209 ok | 0.5209 ok | 0.5759 ok |
| vcmon | vcmon_meas_ok | outputs at their levels | 1 ok | 1 ok | 1 ok | 1 ok |
| vcmon | vcmon_kick_pp_max_mv | kick <= 1 mV | 0.631 ok | 0.871 ok | 0.807 ok | 0.688 ok |
| div4_tspc | div4_ok_f0250 | divides 250 MHz | 1 ok | 1 ok | 1 ok | 1 ok |
| div4_tspc | div4_ok_f0250s | slow edges | 1 ok | 1 ok | 1 ok | 1 ok |
| div4_tspc | div4_ok_f2600 | divides 2.6 GHz | 1 ok | 1 ok | 1 ok | 1 ok |
| div4_tspc | div4_duty_pct_f1000 | duty 50 +- 3 % | 49.61 ok | 49.99 ok | 50.4 ok | 49.69 ok |
| div4_tspc | div4_duty_pct_f2600 |  | 49.15 ok | 50.07 ok | 51.41 ok | 49.29 ok |
| div4_tspc | div4_cin_ck_ff | input <= 10 fF | 3.494 ok | 4.054 ok | 3.789 ok | 3.7 ok |
| div4_tspc | div4_rst_ok | reset holds | 1 ok | 1 ok | 1 ok | 1 ok |
| div678 | div678_ok_r00 | /6 | 1 ok | 1 ok | 1 ok | 1 ok |
| div678 | div678_ok_r01 | /7 | 1 ok | 1 ok | 1 ok | 1 ok |
| div678 | div678_ok_r10 | /8 | 1 ok | 1 ok | 1 ok | 1 ok |
| div678 | div678_fmax_ok | /7 at 500 MHz | 1 ok | 1 ok | 1 ok | 1 ok |
| div678 | div678_selfstart_ok_r00 | self-start | 1 ok | 1 ok | 1 ok | 1 ok |
| div678 | div678_selfstart_ok_r10 |  | 1 ok | 1 ok | 1 ok | 1 ok |
| div678 | div678_rst_ok | reset holds | 1 ok | 1 ok | 1 ok | 1 ok |
| div678 | div678_tckq_ps_r10 | ck4 -> fb (ps) | 817.8 | 509.4 | 733 | 458.8 |
| div4_mon | div4_mon_ok | /4 | 1 ok | 1 ok | 1 ok | 1 ok |
| div4_mon | div4_mon_fmax_ok | /4 at 500 MHz | 1 ok | 1 ok | 1 ok | 1 ok |
| div4_mon | div4_mon_rst_ok | reset holds | 1 ok | 1 ok | 1 ok | 1 ok |
| outbuf | outbuf_rise_ps | edges <= 150 ps | 126.9 ok | 86.78 ok | 99.08 ok | 86.03 ok |
| outbuf | outbuf_fall_ps |  | 86.88 ok | 77.92 ok | 88.49 ok | 60.03 ok |
| outbuf | outbuf_duty_pct | duty 45-55 % | 49.48 ok | 50.62 ok | 49.97 ok | 50.97 ok |
| outbuf | outbuf_meas_ok | all measured | 1 ok | 1 ok | 1 ok | 1 ok |
| outbuf | outbuf_power_mw | power (mW) | 2.519 | 2.267 | 2.219 | 3.102 |
| ring | fmin_mhz | range_low <= 750 MHz | 308.3 ok | 456.1 ok | 405 ok | 461.5 ok |
| ring | fmax_mhz | range_high >= 1000 MHz | 1202 ok | 1510 ok | 1314 ok | 1711 ok |
| ring | overlap_min_pct | band overlap >= 10 % (lowest pair) | 12.4 ok | 26.02 ok | 21.47 ok | 11.29 ok |
| ring | f_b12_085_mhz | band 12, 0.85 V (MHz) | 747.3 | 1034 | 918.8 | 1082 |
| ring | power_b12_085_mw | <= 6 mW | 2.811 ok | 3.961 ok | 3.366 ok | 5.195 ok |
| ring | ck_swing_b00_vc0_pct | slowest setting oscillates, full swing | 101.9 ok | 100.7 ok | 101 ok | 100.9 ok |
| ring | ck_max_off_v | stops low with en = 0 | 2.566e-07 ok | 0.0001966 ok | 5.652e-06 ok | 4.425e-08 ok |
| ssc | phi_width_ps | phases >= 300 ps wide on the divider's clocks | 540.5 ok | 630.2 ok | 514.7 ok | 697.3 ok |
| ssc | phi1_high_v | full swing | 1.761 ok | 1.742 ok | 1.747 ok | 1.932 ok |
| ssc | phi2_high_v |  | 1.775 ok | 1.763 ok | 1.764 ok | 1.949 ok |
| ssc | gap_charge_phi1_ps | gaps >= 80 ps | 235.9 ok | 187.8 ok | 243.3 ok | 141.7 ok |
| ssc | gap_phi1_phi2_ps |  | 211.2 ok | 153.2 ok | 211.5 ok | 128.6 ok |
| ssc | gap_phi2_charge_ps |  | 141.2 ok | 120.2 ok | 161.4 ok | 93.43 ok |

### The loop and the bias with the pump DAC

Run: `CROSSINGS="ff_125C_1v89 ss_m40C_1v71" FIT_JOBS=4 benches/crossings.sh bias loop` on the
netlists of commit fdb2684 (the bias cell's pump DAC on the trim's coarse bits), which exited 1: at
`ss_m40C_1v71` the model bench stopped because the real-number loop at N = 28 never locked.

| block | figure | budget | ff_125C_1v89 | ss_m40C_1v71 |
|---|---|---|---|---|
| bias | t_start_vdd_us / t_start_en_us | starts <= 1 us | 0.38 / 0.38 ok | 0.76 / 0.77 ok |
| bias | icp_err_pct at code 512 (issc) | spread printed | +57.5 (+55.7) | -33.6 (-32.1) |
| loop | peaking_db N = 24 / 28 / 32 | <= 3 dB | 1.29 / 0.85 / 0.65 ok | 0.59 / 0.32 / 0.18 (bench stopped) |
| loop | bw_mhz N = 24 / 28 / 32 | 0.6-1.6 MHz | 1.18 / 1.23 / 1.35 ok | 0.95 / 0.98 / 1.01 (bench stopped) |
| loop | lock_us N = 24 / 28 / 32 | <= 20 us | 17.5 / 18.0 / 17.5 ok | N = 28 never locked **FAIL** |
| loop | zeta N = 24 / 28 / 32 | (printed) | 0.50 / 0.54 / 0.56 | 0.57 / 0.61 / 0.63 |
| loop | Icp after trim, uA | (printed) | 5.96 / 6.62 / 8.34 | 5.64 / 6.72 / 7.68 |
| loop | trim code | (printed) | 128 / 126 / 165 | 968 / 1023 / 1023 |

At `ff_125C_1v89`, where the pump followed the bias cell before, the same equations gave 3.33 /
2.94 / 2.21 dB and 1.77 / 1.92 / 2.01 MHz (model/loop.py on the fit of 1277e17). At `ss_m40C_1v71`
the sensing current is 32 % under nominal and Cx at its high corner, so the trim needs more than
its +50 %: it ends at 1023 at N = 28 and 32, and the real-number loop at N = 28 does not lock
(signoff/pending, crossing_ss_m40_lock). Before the pump DAC (1277e17, its own fit) the same
loop did not lock at N = 32. The noise budget there reads 20.0 ps (sensing circuit 17.3 ps); the
row jitter is judged at ss_125C_1v71 only. Cost of the run: the model bench 14.4 and 12.8 minutes
of wall time (ff_125C_1v89 and ss_m40C_1v71, side by side, four fit decks each at a time), bias_tb
51 and 42 s.

## Cost

Seconds of one core per bench and crossing (same runs; two ngspice side by side on a machine
shared with other runs, so the figures carry some load): 11-13 minutes of one core per crossing,
46 minutes for the four, about 25 minutes on two cores.

| bench | ss_m40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclo | ff_m40C_1v89_rchi |
|---|---|---|---|---|
| pfd_tb | 55 s | 51 s | 49 s | 63 s |
| bbpd_tb | 63 s | 82 s | 57 s | 81 s |
| cp_tb | 129 s | 159 s | 133 s | 214 s |
| bias_tb | 3 s | 4 s | 4 s | 3 s |
| cp_mim_tb | 1 s | 1 s | 1 s | 1 s |
| vcset_tb | 2 s | 2 s | 2 s | 2 s |
| vcmon_tb | 121 s | 123 s | 118 s | 121 s |
| vcmon_kick_tb | 26 s | 24 s | 24 s | 22 s |
| div4_tspc_tb | 23 s | 23 s | 23 s | 23 s |
| div678_tb | 41 s | 37 s | 44 s | 43 s |
| div4_mon_tb | 5 s | 5 s | 4 s | 6 s |
| outbuf_tb | 6 s | 3 s | 2 s | 2 s |
| ring_tb | 5 s | 5 s | 6 s | 6 s |
| osc | 100 s | 81 s | 94 s | 109 s |
| ssc_phases_tb | 74 s | 61 s | 77 s | 107 s |

## What stops working, and where

Budget misses of the runs above, with the figure and the crossing, and what the block would have
to change (the schematics are not changed by these runs).

1. **bias: the currents follow the resistor, not the corner** (the entry as first written; the pump
   now takes its current from the trim's coarse bits, see "The loop and the bias with the pump
   DAC"). icp, issc and ibias move together
   (one gate line): -30.7 % (`ss_m40C_1v71`), +52.5 % (`ff_125C_1v71`), +69.1 %
   (`ss_125C_1v71_rclo`) and -33.6 % (`ff_m40C_1v89_rchi`) from nominal (icp_err_pct; issc and
   ibias within 4 points of it), against +0.2 to +2.9 % at the three corners, where the high
   resistors at 125 C and the low ones at -40 C cancel the temperature. The block's budget only
   asks that the spread be printed, but the loop budgets that rest on these currents do not hold
   with it: the pump current scales with icp, so the loop-gain product Icp·Kv/Cp moves by x0.69 to
   x1.69 from the current alone (R5 allows x0.65 to x1.5 for every cause together, and Cp itself
   moves -11.5 % / +12.2 %); the sensing current scales with issc, and V_eq = Issc·2/f/Cx with it,
   against a trim of +-50 %. These loop consequences are arithmetic on the printed currents, not
   simulated. A bias whose current does not follow one resistor's corner (a resistor of opposite
   temperature and process trend in series, or a reference that the trim and the pump ratio
   track) is a change of the bias cell.
2. **vcset, slow and cold: hold error 22.0 mV at 2 uA** (`ss_m40C_1v71`, vcset_hold_err_2ua_mv,
   budget 20 mV; 19.4 mV at the specification's ss corner): the transmission gate's resistance
   rises in slow devices at low supply and -40 C. A wider switch, as in the note's failure entry,
   or the buffered 0.85 V the note proposes for the power miss.
3. **vcmon: the upper threshold at every crossing** (1.097 V at 1.71 V, 1.212 V at 1.89 V, against
   1.15 V +- 30 mV): the known miss of doc/blocks/vcmon.md (taps of VDD); the lower threshold
   holds at every crossing.
4. **cp_mim: +12.2 % / -11.5 %** against +-11 %: the kit's capacitor corners, as at the three
   corners (doc/blocks/cp_mim.md).
5. **vcset power 90-110 uW** against 50 uW shared with vcmon: the known miss (doc/blocks/vcset.md).
6. **ring, first cut (commit 77687d6, replaced):** in the first run of this script the first-cut
   ring reached only 848.6 MHz in band 15 at vc 1.25 V at `ss_m40C_1v71` (range_high >= 1000 MHz:
   neither 875 nor 1000 MHz could lock there; the specification's ss corner at 125 C gave
   1237 MHz), osc.sp could not measure its band 0 at 0.45 and 0.85 V there (fewer than 13 rising
   edges in the deck's 40 ns), ring_tb's 20 ns window missed band 12 (555 MHz), and at
   `ff_125C_1v71` its band 0 at 0.45 V ran at 751.0 MHz (range_low <= 750 MHz). The ring of
   5ae8c53 meets the three band-plan rows at all four crossings (fmin 308-462 MHz, fmax
   1202-1711 MHz, lowest overlap 11.3 %), and 750 and 1000 MHz both lie between bands at
   vc = 0.85 V there (band 0 at 0.85 V: 342-530 MHz; band 15: 1064-1533 MHz). Its Kv/f at 0.85 V
   is 0.29-0.31 /V (`ss_m40C_1v71`), 0.35-0.38 (`ff_125C_1v71`), 0.34-0.36
   (`ss_125C_1v71_rclo`) and 0.21-0.28 (`ff_m40C_1v89_rchi`) against the 0.20-0.35 /V budget
   (osc.sp's kvf_bKK; not judged by the script).

Everything else holds at all four crossings: the PFD (reset 301-531 ps, no dead zone, zero skew;
its gain between 2 and 20 ps of offset reaches 1.34 and its departure from slope 1 7.8 ps, both
printed, not budgeted), the BBPD (0 ps systematic offset, no wrong decision), the pump (mismatch
at most 0.74 %, current within 0.74 % over the window at 1.71 V, at most 1.31 fC per edge), the
bias start-up (0.24-0.41 us), the three dividers (every ratio, the 500 MHz limits, the TSPC from
250 MHz with slow edges to 2.6 GHz with its ck4 duty within 49.1-51.4 %), the output buffer (edges
at most 127 ps, duty 49.5-51.0 %), the ring's power and its stop with en = 0, and the sensing
circuit's phases on the divider's own clocks (at least 515 ps wide, full swing, gaps at least
93 ps).

## Not run

Mismatch (the headers set the kit's mismatch switch off), the sf and fs device corners, supplies
between 1.71 and 1.89 V at the crossings' temperatures, the whole loop at any crossing, and the
ring's phase noise there. The pump bench takes an ideal 1.17 uA into icp, so its figures above are
the pump's own; the bias spread (entry 1) is not in them.

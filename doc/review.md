# Review table

The design review of the plan (`design-review.md` in the project's shared folder, findings R1-R10)
and the second review's cases (issue 4, cases C1-C3), each with the test or run that shows it fixed,
its status, or the issue that will. "Run" names a bench and corner; a status says what was run.

| id | finding, in short | test or run that shows it | status |
|---|---|---|---|
| R1 | the ratio never reached the sensing circuit | `benches/blocks/ssc_tb.sp`: V_eq at each ratio, at mid code and at both trim ends | built: the `ssc` cell takes r0, r1 and scales Issc by 6 + ratio units; figures in doc/blocks/ssc.md (tt, ss, ff) |
| R2 | trim range too narrow and off-centre | `ssc_tb.sp` (trim ends, LSB); model: trim code and pre-trim error per corner and ratio; loop: spe_before_trim_ps, spe_ps | cell built (10-bit DAC + delta-sigma bit, 0.5-1.5 x Issc); the loop prints spe_before_trim_ps at every corner; the trim search, the model and spe_ps come with the logic (pending) |
| R3 | band plan contradicted its Kv | `benches/osc.sp`: per band f at 0.45 / 0.85 / 1.25 V and Kv/f; rows range_low, range_high, band_overlap | built and run at every corner; Kv/f and the band step near 1 GHz miss their budgets (doc/blocks/ring.md) |
| R4 | binary band search can end a whole band off | model: vc_lock per corner and ratio; loop bench: band search with the neighbour across 1.0 GHz, vc_lock printed | the loop bench's band search keeps the nearer of the last two bands and prints vc_lock; the RTL search and the model come with the logic (pending) |
| R5 | spread gate allowed bandwidths over 1.6 MHz | model: bw, peaking, fn, zeta, loop-gain factor per corner and ratio | pending: model not built |
| R6 | +-1 LSB trim tracking puts a square wave on the clock | loop: trim_changes after trim; logic bench | pending: logic not built |
| R7 | temperature drift after calibration loses lock | logic bench on the model: temperature and supply ramps | `vcmon` comparators built (thresholds per corner in doc/blocks/vcmon.md); the policy and the ramps come with the logic (pending) |
| R8 | a stopped reference freezes the logic | logic bench (reference stopped, glitching, late); transistor check that pfd_rst, cp_en and vc_set act within 0.3 us | `vcset` pulls vc in within 0.3 us on its bench (doc/blocks/vcset.md); `pfd` rst holds up and dn low (doc/blocks/pfd.md); refmon with the logic (pending) |
| R9 | jitter split under-counted flicker and the sensing source | noise budget per source; phase-noise-by-source plot | ring at L = 0.2 um (not 2 x min: see doc/blocks/ring.md), sensing source degenerated; noise budget pending |
| R10 | transistor loop too long for CI | loop bench's minutes per corner in the README; `.ci/run` <= 100 min | loop bench (4.5 us simulated, 40 ps largest step, KLU) measured in the clean-clone CI run; minutes per corner and per simulated us in the README |
| C1 | pre-trim error beyond T_ref/2 gives bb the wrong sign | loop: spe_before_trim_ps at every corner; logic: trim direction from the PFD until the error is under T_ref/4; bb modelled as a flop | not built yet (logic); the rule stands in the pending list |
| C2 | lock indicated before the trim, which then moves the output | logic: lock after the trim; lock_us to that point | not built yet (logic); the rule stands in the pending list |
| C3 | the sensing circuit pulls vc away from 0.85 V during band search | loop bench: vc_park_pull_mv at each band-search step, every corner; the project's row vc_park (<= 20 mV) | fixed in the interface: `ssc` has a `set` input that keeps its share switch open while vc_set is high; the row's figures are in the README |

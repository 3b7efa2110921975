# bbpd: bang-bang phase detector (symmetric arbiter)

Schematic `xschem/bbpd.sch` (symbol `xschem/bbpd.sym`), bench `benches/blocks/bbpd_tb.sp`. First cut,
schematic only (no layout, no extraction).

## Ports (subcircuit order)

`ref fb bb vdd vss`

| port | dir | meaning and levels |
|---|---|---|
| ref | in | reference, 31.25 MHz, full swing; the same net as the PFD's ref. Rising edge used. One unit inverter (0.42/0.84 um) is the whole load, as on the PFD. |
| fb | in | divided oscillator, the same net as the PFD's fb. Same single inverter as ref: equal load. |
| bb | out | 1 when fb rose after ref (fb late), 0 when fb rose first. Set 0.46-1.02 ns after the later of the two rising edges (bench figures below) and held until the next decision. Full swing, drives one logic input. |
| vdd, vss | inout | supply, 1.8 V +-5 %. |

## Circuit

- Edge front end: the same nine-NAND structure as the PFD (input inverters, edge gates, re-arm
  latches, NAND3 outputs ua, da, active low "arrived"). Its reset is a NAND of x1, x2, y1, y2 built
  as two mirrored four-high stacks (ref's inputs on top in one, fb's in the other), followed by
  four inverters (three with L = 0.5 um), so the requests stay up long enough for the arbiter to
  resolve before they drop together.
- Requests ra = not ua, rb = not da go to a mutual-exclusion element: two cross-coupled NAND2
  (oa = nand(ob, ra), ob = nand(oa, rb)), the request at the bottom of each stack, mirror images.
  The first request pulls its side low and locks the other side high.
- Metastability filter: ga is driven by a pMOS with gate oa and source ob (and an nMOS pull-down
  with gate oa), so ga rises only when ob - oa exceeds a pMOS threshold; gb the mirror. While the
  pair is balanced neither grant rises.
- Hold latch: two cross-coupled NOR2 (q = nor(qn, gb), qn = nor(q, ga)); ga (ref first) sets
  q = 1. bb = not qn; a dummy inverter on q gives q the same load as qn.
- Why a front end: a mutual-exclusion element fed directly by ref and fb would grant the second
  input as soon as the first input falls, and the fb divider's duty is not 50 % at every ratio.
  Here both requests are cleared by one common reset, so the loser is never granted.
- 88 transistors, sum of W x L 14.7 um2, L = 0.15 um except the delay inverters. Estimated wire
  loads cw_* (2 fF per fan-out, 84 fF in all) on the 23 internal nets.
- Supply: CMOS logic only, no bias current (power_uw below).

## Budgets against measured figures

Runs: `ngspice -b benches/blocks/bbpd_tb.sp` at tt_27C_1v80; the same deck with the header of
ss_125C_1v71 or ff_m40C_1v89 (copies in `build/run/pfd/`). Ideal 31.25 MHz ref and fb with
100 ps edges; bb loaded by 2 fF plus a 2 fF wire. For every offset, one period at 2 ns of the
opposite sign first sets bb to the wrong level (checked: preset_failures), then two periods at the
offset under test must each set bb (read 10 ns after the edges, the second after the falling
edges of the first). Offsets: +-1, 2, 5, 10, 15, 20, 30, 40, 100, 2000 ps and 0.

| quantity | budget | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| offset (where bb changes) | <= 30 ps | 0 ps (between -1 and +1) | 0 ps (between -1 and +1) | 0 ps (between -1 and +1) | bbpd_offset_ps, bbpd_offset_abs_ps, bbpd_window_ps |
| wrong decisions over all offsets, both periods | 0 | 0 | 0 | 0 | wrong_decisions |
| bb at +100 ps / +2 ns (fb late) | 1 | 1.80 / 1.80 V | 1.71 / 1.71 V | 1.89 / 1.89 V | bb_v_off_p100, bb_v_off_p2000 |
| bb at -100 ps / -2 ns (fb early) | 0 | 0.5 / 0.5 uV | 12 / 12 uV | 0.1 / 0.05 uV | bb_v_off_m100, bb_v_off_m2000 |
| later edge to bb rising / falling (+-100 ps) | - | 623 / 744 ps | 859 / 1021 ps | 458 / 552 ps | bb_rise_delay_ps, bb_fall_delay_ps |
| charge drawn by ref / fb on a rising edge (zero offset) | equal | 2.864 / 2.864 fC | 2.726 / 2.729 fC | 3.028 / 3.026 fC | ref_edge_charge_fc, fb_edge_charge_fc |
| supply power (zero offset) | part of 0.5 mW | 26.5 uW | 24.8 uW | 28.7 uW | power_uw |
| preset periods that failed / measurements unresolved | 0 | 0 / 0 | 0 / 0 | 0 / 0 | preset_failures, meas_failures |

At zero offset the schematic is exactly symmetric and the arbiter stays balanced; the filter
then keeps both grants low and bb holds its previous level (0 after the preset:
bb_decision_off_p0 = 0). A copy of the ss deck with offsets of +-0.1 and +-0.01 ps
(`build/run/pfd/bbpd_ss_fine.sp`) decided every sign correctly.

What was not run: device mismatch (the kit headers set the mismatch switch off). In silicon the
offset is set by mismatch of the input inverters, the front end and the arbiter, not by the
topology; the 0 ps above is the systematic part only. A Monte Carlo run with the kit's mismatch
models is the open check for the 30 ps row. Unequal edge rates on ref and fb (the reference
buffer against the divider) also shift the decision point and were not run.

## Benches and their cost

`benches/blocks/bbpd_tb.sp`. ref and fb come each from two kit inverters sized as div678's output
stage (0.42/0.84 um, then 0.84/1.68 um), with 12 fF on each input (design review F5); the input
charges are read at the pins. 21 transients of 82 ns.

Cost, one thread, per corner: 46 s at tt_27C_1v80, 73 s at ss_125C_1v71, 92 s at ff_m40C_1v89, 57-82 s at the
four crossings.

Figures that moved at tt when the ideal sources gave way to the drivers (old: ideal source, new:
driven):

| figure | ideal source | driven |
|---|---|---|
| bb_rise_delay_ps | 622.8 ps | 636.4 ps |
| bb_fall_delay_ps | 744.2 ps | 758.6 ps |
| ref_edge_charge_fc / fb_edge_charge_fc | 2.864 / 2.864 fC | 2.894 / 2.887 fC |

Unchanged: offset 0 ps (between -1 and +1 ps), window 2 ps, no wrong decision, no failed preset, bb
levels, power 26.5 uW. New figure: ref_fb_pin_skew_ps, 0.0 ps at tt (identical drivers carry the
source offsets to the pins). The unequal-edge case (reference buffer against divider) is still not
run.

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh bbpd`): offset 0 ps (between -1 and +1), no wrong decision, no failed
preset, bb delays 884 / 1043 ps and 467 / 560 ps (rise / fall): every budget row holds.

Runs: `ngspice -b benches/blocks/bbpd_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe (drivers)
against the same deck at commit d675334 (ideal sources), the same netlists; costs are seconds of one
core on the shared machine with two runs side by side; the crossings' costs are those of
`benches/crossings.sh` (doc/crossings.md), the ss and ff costs of `benches/blocks/misc_corners.sh`.

## Integration notes

- Polarity: bb = 1 means fb late (ref rose first).
- bb changes 0.46-1.02 ns after the later rising edge; it is stable for the rest of the period, so
  the logic can sample it on the next ref edge.
- Power-up: the operating point can leave one side of the front end armed, so the first decision
  after the supply comes up may be wrong; the bench clears it with a common pulse on both inputs
  at 0.2 ns. The logic's majority vote should skip the first period after start.
- At an exactly zero offset bb holds its previous value (no decision), never a runt.

## Failures

1. First decision after power-up wrong (preset failures 10 of 20 in the first bench). Cause: the
   DC operating point settled with the ref side of the front end already "arrived", so the first
   fb edge completed a pair that ref had "won". Fix in the bench: a common clearing pulse on both
   inputs before the preset period; note for the logic above.

Bench faults met while writing the bench (not design failures): in ngspice's control language
`let d = a > b` is an output redirection (it wrote a file named after the right-hand side and gave
a wrong value); comparisons now use gt, lt, eq, ne, and, or.

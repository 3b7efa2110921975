# pfd: tri-state phase-frequency detector

Schematic `xschem/pfd.sch` (symbol `xschem/pfd.sym`), bench `benches/blocks/pfd_tb.sp`. First cut,
schematic only (no layout, no extraction).

## Ports (subcircuit order)

`ref fb rst up upb dn dnb vdd vss`

| port | dir | meaning and levels |
|---|---|---|
| ref | in | reference, 31.25 MHz, full swing. Acts on its rising edge. One unit inverter (0.42/0.84 um) is the whole load. |
| fb | in | divided oscillator, full swing. Acts on its rising edge. Same single inverter as ref: equal load. |
| rst | in | asynchronous, active high, from the control logic. rst = 1 forces up = dn = 0 and upb = dnb = 1 whatever ref and fb do, within 0.4-0.65 ns. On release the detector waits for the next rising edge of each input. |
| up, upb | out | up = 1 while ref leads (from ref's rising edge to the reset that follows fb's rising edge); upb is its complement, same timing. Full swing. |
| dn, dnb | out | dn = 1 while fb leads; dnb its complement. At zero phase error up and dn both pulse for the reset width. |
| vdd, vss | inout | supply, 1.8 V +-5 %. |

Each output drives one pump switch gate; the bench loads each with 5 fF plus a 2 fF wire. Those
output wire loads belong to the level above (they are not inside the cell).

## Circuit

- Input inverters `ir`, `if` turn the rising edges of ref and fb into falling edges for the classic
  nine-NAND detector: per side an edge gate x1 = nand(ub, rn), a re-arm latch x2/x3 and an output
  NAND3 ub = nand(rs, x1, x2) (active low "ref arrived"); the fb side is the mirror (y1..y3, db).
- Reset: taps `ta`, `tb` (inverters) buffer ub and db; `rg` is a NAND2 of the taps built as two
  mirrored nMOS stacks (ua_t over da_t in parallel with da_t over ua_t), so neither side sits
  closer to the output; `rgr` merges rst (rd0 = reset or rst); `d3` drives the active-low rs into
  both latches and both NAND3s. The reset delay is the gate path itself (tap, rg, rgr, d3, NAND3):
  300-500 ps of overlap, no separate delay line.
- NAND3 nMOS are 2.52 um (three high), with rs at the top of the stack: ub and db settle fully low
  before the reset arrives, so the early and late sides release at the same time (Failures 4).
- Outputs: upb = inv(inv(ub)) and up = inv(pass gate(ub)); the always-on pass gate has about the
  delay of the first inverter, so up and upb switch together. A weak cross-coupled inverter pair
  (0.42/0.42 um, L = 0.5 um) between up and upb pulls their crossing toward mid-rail. Same for dn.
- Logic length L = 0.15 um everywhere except the keepers. 82 transistors, sum of W x L 13.3 um2.
  Estimated wire loads cw_* (2 fF per fan-out, 66 fF in all) on the 20 internal nets.
- Supply: CMOS logic only, no bias current (power_uw below).

## Budgets against measured figures

Runs: `ngspice -b benches/blocks/pfd_tb.sp` at tt_27C_1v80; the same deck with the header of
ss_125C_1v71 or ff_m40C_1v89 (copies in `build/run/pfd/`). Ideal 31.25 MHz ref and fb, 100 ps
edges; offset > 0 means fb lags (ref leads). Widths are the 50 % pulse widths, mean of periods 2
and 3 (period 1 leaves the power-up state).

| quantity | budget | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| reset pulse (up and dn both high at zero offset) | >= 150 ps | 386 ps | 496 ps | 301 ps | reset_ps |
| internal reset (rs) low | - | 457 ps | 586 ps | 371 ps | rs_low_ps |
| up - dn at zero offset | no dead zone | 0.0 ps | 0.0 ps | 0.0 ps | updn_diff_at_zero_ps |
| up - dn / offset, 2 <= abs(offset) <= 20 ps | linear through zero | 1.08-1.17 | 1.05-1.13 | 1.08-1.18 | deadzone_gain_min, _max |
| departure from slope 1 over +-200 ps | - | 3.8 ps | 5.9 ps | 4.2 ps | transfer_residual_max_ps |
| up/dn rising skew at zero offset | <= 20 ps | 0.0 ps | 0.0 ps | 0.0 ps | skew_rise_ps |
| up/dn falling skew at zero offset | - | 0.0 ps | 0.0 ps | 0.0 ps | skew_fall_ps |
| up rise to upb fall (same for dn/dnb) | matched | 2.7 ps | 1.9 ps | 2.2 ps | skew_up_upb_ps |
| up/upb crossing, rising / falling up | near mid-rail | 0.93 / 0.98 V | 0.87 / 0.99 V | 0.92 / 0.90 V | up_upb_cross_rise_v, _fall_v |
| rst: up, dn while held (5 ns offset running) | both low | 0.20 mV | 0.24 mV | 0.18 mV | rst_up_max_v, rst_dn_max_v |
| rst: upb, dnb while held | both high | vdd - 0.05 mV | vdd - 0.05 mV | vdd - 0.05 mV | rst_upb_min_v, rst_dnb_min_v |
| rst rising to an active up falling | - | 499 ps | 651 ps | 392 ps | rst_to_up_low_ps |
| first up pulse after rst release (5 ns offset) | 5 ns + reset | 5.39 ns | 5.50 ns | 5.30 ns | rst_release_up_ns |
| charge drawn by ref / fb on a rising edge | equal | 2.865 / 2.865 fC | 2.730 / 2.730 fC | 3.027 / 3.027 fC | ref_edge_charge_fc, fb_edge_charge_fc |
| supply power at zero offset | part of 0.5 mW | 27.7 uW | 25.6 uW | 30.0 uW | power_uw |
| ref rising to up rising (zero offset) | - | 415 ps | 537 ps | 335 ps | latency_ps |
| measurements that did not resolve | 0 | 0 | 0 | 0 | meas_failures |

Transfer (mean up - dn width, ps) against offset, same runs:

| offset (ps) | -200 | -100 | -50 | -20 | -10 | -5 | -2 | 0 | +2 | +5 | +10 | +20 | +50 | +100 | +200 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -203.8 | -103.7 | -53.1 | -21.6 | -11.2 | -5.8 | -2.3 | 0 | 2.3 | 5.8 | 11.2 | 21.6 | 53.1 | 103.7 | 203.8 |
| ss | -205.9 | -104.1 | -54.4 | -21.6 | -11.3 | -5.6 | -2.1 | 0 | 2.1 | 5.6 | 11.3 | 21.6 | 54.4 | 104.1 | 205.9 |
| ff | -202.4 | -104.2 | -53.2 | -21.6 | -11.3 | -5.9 | -2.3 | 0 | 2.3 | 5.9 | 11.3 | 21.6 | 53.2 | 104.2 | 202.4 |

The transfer has no dead zone and no flat step at zero; it is odd-symmetric, with a slope of
1.01-1.03 at +-200 ps and 1.05-1.18 in the +-2..20 ps band. Part of that small-offset spread is
the simulator's: a copy of the tt deck with a 10 ps largest step (`build/run/pfd/pfd_tt_fine.sp`,
about 2.5 min) gives 1.07-1.08 in the same band (2.13, 5.41, 10.79, 21.46 ps at +2, +5, +10,
+20 ps) and 3.9 ps largest departure over +-200 ps. The few percent of excess slope come from the
early side's output settling a little longer before the common reset (Failures 4).

What was not run: device mismatch (the kit headers set the mismatch switch off), so the zero skews
and the zero offset above are those of a symmetric schematic; supply noise; inputs with unequal
edge rates; frequency detection with unequal ref and fb frequencies (the topology is the standard
tri-state detector; not simulated here).

## Benches and their cost

`benches/blocks/pfd_tb.sp`. ref and fb come each from two kit inverters sized as div678's output
stage (0.42/0.84 um, then 0.84/1.68 um), with 12 fF on each input; rst from a small logic buffer of
the same sizes (design review F5). The input charges are read at the pins (0 V sources between
driver and pin). 15 transients of 98 ns and one of 130 ns.

Cost, one thread, per corner: 38 s at tt_27C_1v80, 60 s at ss_125C_1v71, 73 s at ff_m40C_1v89, 49-63 s at the
four crossings.

Figures that moved at tt when the ideal sources gave way to the drivers (old: ideal source, new:
driven):

| figure | ideal source | driven |
|---|---|---|
| latency_ps (from the ref pin's edge) | 415.1 ps | 430.0 ps |
| updn_diff at +-5 / +-10 / +-100 ps | 5.83 / 11.23 / 103.68 ps | 5.66 / 11.91 / 105.02 ps |
| deadzone_gain_min, _max | 1.081, 1.166 | 1.072, 1.191 |
| transfer_residual_max_ps | 3.81 ps | 5.02 ps |
| ref_edge_charge_fc, fb_edge_charge_fc | 2.865 fC | 2.915 fC |
| rst_to_up_low_ps | 498.9 ps | 488.5 ps |
| skew_up_upb_ps, skew_dn_dnb_ps | 2.71 ps | 2.60 ps |

Unchanged (within 1 %): reset_ps 385.4 ps, skews 0.0 ps, up/dn at zero offset 0.0 ps, up/upb
crossings, rst holding, power 27.6 uW, meas_failures 0. New figure: ref_fb_pin_skew_ps, the
ref-to-fb skew at the pins at zero offset: 0.0 ps at tt. The budget table above is of the
ideal-source runs.

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh pfd`): reset 496 / 301 ps, gain 1.08-1.14 / 0.97-1.10, departure from
slope 1 7.8 / 3.8 ps (5.9 / 4.2 ps with the ideal source), latency 564 / 343 ps, skews and pin skew
0 ps: every budget row holds.

Runs: `ngspice -b benches/blocks/pfd_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe (drivers)
against the same deck at commit d675334 (ideal sources), the same netlists; costs are seconds of one
core on the shared machine with two runs side by side; the crossings' costs are those of
`benches/crossings.sh` (doc/crossings.md), the ss and ff costs of `benches/blocks/misc_corners.sh`.

## Integration notes

- Polarity: up = 1 when ref leads; dn = 1 when fb leads; rst = 1 resets (up = dn = 0).
- Delay from an input's rising edge to its output: 335-537 ps (latency_ps), equal on both sides.
- Power-up: the first period after the supply comes up may carry one wrong pulse (the operating
  point may leave one side armed). Hold rst high until the loop is to run.
- Output nets: place the 2 fF wire loads (cw_up, cw_upb, cw_dn, cw_dnb) at the parent level.

## Failures

1. Transfer offset and unequal gain for the two signs (-0.5 ps at zero). Cause: the first reset
   gate was a NAND4 of x1, x2, y1, y2 with ref's inputs at the top of the stack and fb's near
   ground, so its load and delay depended on which side arrived last. Fix: a reset gate of two
   mirrored stacks; the transfer became odd-symmetric.
2. Slope 1.15-1.2 near zero. Cause: the reset gate's Miller load slowed the transition of
   whichever side arrived last, on the same node (x1 or y1) that drives the outputs. Fix: build
   the reset from inverter taps of ub and db; the gate's load no longer sits on the output path.
3. Reset 790 ps at tt with two L = 0.5 um delay inverters (and the reset path taking 1 ns from
   rst). Cause: the gate path alone already gives more than 150 ps; the extra delay line was not
   needed. Fix: delay line removed; reset 301-496 ps over the corners.
4. Early side's output fell 16 ps later than the late side's at ss (slope +8 % at 200 ps). Cause:
   the late side's ub/db had only reached 0.23 V when the reset arrived (NAND3 nMOS 1.26 um, three
   high, on a four-gate node), so it released sooner. Fix: NAND3 nMOS 2.52 um; fall skew at 200 ps
   offset 16 ps -> 5 ps (debug deck `build/run/pfd/dbg3.sp`, ss, period 2), slope 1.01-1.03 at
   +-200 ps in the bench.

Bench faults met while writing the bench (not design failures): `compose` read "-200 -100 ..." as
one expression (fixed with parentheses); widths from integrals of v(up) at default tolerance were
noisy by +-1.5 ps (replaced by 50 % crossing widths with reltol 1e-4).

# dcmon: duty-cycle monitor on the output

Schematic `xschem/dcmon.sch` (symbol `xschem/dcmon.sym`), logic `rtl/dcmon.sv` (in `friar_ctrl`),
benches `benches/blocks/dcmon_tb.sp` (the duty read at 1.0 GHz and 750 MHz, the figure
`dcmon_error_pct`) and `benches/blocks/dcmon_th_tb.sp` (the comparator's threshold at a held code).
First cut, schematic only (no layout, no extraction).

## Ports (subcircuit order)

`clk_out ck sel0 sel1 sel2 sel3 sel4 cmp vdd vss`

| port | dir | meaning and levels |
|---|---|---|
| clk_out | in | the buffered clock (outbuf's output, on its 0.5 pF clock-tree load); it sees only R1 (about 200 kOhm to a 40 fF capacitor): at most +-5 uA, 3.3 uW at tt. |
| ck | in | the 31.25 MHz reference, full swing. The comparator decides on each falling edge and resets while ck = 1. |
| sel0..sel4 | in | tap code from the logic (`friar_ctrl.dc_sel`), full swing; the tap is vt = (33.8 + sel) % of vdd, so that with the comparator's offset (+3 to +5 mV) the decision falls at about (34 + sel) %. Each line drives 16 (sel0) down to 1 (sel4) transmission-gate pairs and one inverter. |
| cmp | out | 1 while vd > vt at the last falling edge of ck; full swing, changes within 2 ns after that edge and holds until the next one, so a rising-edge flop of the reference domain reads it 14 ns later with no synchroniser. Undefined until the first falling edge of ck. |
| vdd, vss | inout | supply, 1.8 V +-5 %. |

## The choice and its reasoning

The duty D of clk_out is its time above vdd/2 over its period. A two-pole RC low-pass averages
clk_out into vd = D x vdd: for linear edges the mean of a trapezoid is exactly its time above half
swing, whatever the rise and fall times, and the edges of outbuf are close to linear. vd is then
compared with taps of a resistor divider of the same vdd, so vdd cancels: every tap is a ratio of
equal poly units, and the comparison holds at 1.71 V and at 1.89 V alike. The logic steps the tap by
successive approximation, five bits of 1 % over 34-65 %: the health limits 45 % and 55 % are taps
(codes 11 and 21), so the health bit needs no separate threshold, and a 1 % step keeps the divider
to 100 units and the tree to 31 transmission-gate pairs.

Why not the alternatives:

- A tap inverter on clk_out (to spare the buffer) would add its own duty error: a switching
  threshold 50 mV off vdd/2 on 80 ps edges moves each crossing by about 3 ps, 0.6 % at 1 GHz, and
  differently at each corner. The filter's 200 kOhm loads clk_out with a few uA and under 2 fF, so
  clk_out is read directly.
- A one-pole filter would need about 0.5 us for a 1 mV ripple; two poles of 8 ns each give under
  1 mV at 750 MHz and settle in about 0.2 us.
- Two fixed comparators at 45 % and 55 % give the health bit but no reading; the register reports
  the duty itself.

## Circuit

- Filter: R1 `res_xhigh_po_0p35` L = 28 um (206 kOhm at tt) from clk_out to f1, C1 MIM 4.32 um
  (40 fF); R2 L = 18.1 um (133 kOhm) from f1 to vd, C2 MIM 5.33 um (60 fF). MIM, not MOS gates:
  vd spans 0.58-1.25 V, where an nfet gate would sit near its threshold.
- Divider: 100 units of `res_high_po_0p35`, L = 1 um (1.96 kOhm each at tt; 196 kOhm, 9.2 uA); the
  bottom unit is 0.8 of a unit (L = 0.606 um) and the top one 1.2 (L = 1.394 um), so node s_k sits at
  (k - 0.2) % of vdd (checked by .op: 33.80 % at code 0, 64.80 % at code 31); taps s34..s65. The
  end sections are units too, so heads and voltage coefficients are the same in every step.
  The 0.2 % (3.6 mV at 1.8 V) centres the comparator's systematic offset, measured at +3 to +5 mV
  with the unshifted divider (threshold bench on the netlist of commit f166875, tt and ss).
- Tree multiplexer: five levels of transmission gates (nfet 0.5/0.15 um, pfet 1.0/0.15 um), level l
  switched by sel(l-1) and its complement from five small inverters in the cell; the root is vt, with
  CT = 60 fF of MIM, equal to C2 (see Failures). Path resistance from vt to the divider (a scratch
  .op deck: 1 uA into vt): 73-159 kOhm at tt, 98-157 kOhm at ss over codes 0-31, largest at mid
  range. With CT and the tree's own capacitance vt settles with a time constant of about 17 ns.
- Comparator: vcmon's n-input StrongARM (tail 2/0.15 um, inputs 1/0.3 um on vd and vt, latch
  1/0.15 um, four precharge pfets 0.5/0.15 um), its outputs buffered by two equal inverters into a
  NOR SR latch, cmp from an output inverter with a dummy on the other side. The StrongARM evaluates
  while cki = not ck is high, so it decides on the falling edge of ck.
- Wire loads: cw_vt 5 fF, cw_cki 10 fF, 4 fF on each sb line, 2 fF on f1, vd, o1, o2, sq, rq, cmp.

Counts: 163 MOS (124 in the tree), 102 resistors, 3 MIM capacitors; sum of W x L of the MOS 19 um2.

## The logic (rtl/dcmon.sv, in friar_ctrl)

- Each bit takes three reference periods: the trial code goes out on a rising edge; the comparator
  decides on the third falling edge after it (80 ns, about five time constants of vt); the logic
  reads cmp on the next rising edge and sends the next trial. A conversion is five bits, 15 periods
  (480 ns), free-running while `en` (the oscillator) is on. cmp is synchronous to the reference (it
  changes just after a falling edge and is read half a period later), so it is read by one flop.
- Result: code c, D between 34 + c and 35 + c %, reported as 34.5 + c %; 0 also stands for D under
  35 %, 31 for D over 65 %. The health bit (outside) is c <= 10 (D < 45 %) or c >= 21 (D >= 55 %).
- Registers (rtl/regs.sv): `0x2C DUTY` RO, [4:0] code, [5] valid (a conversion has ended since the
  oscillator started), [6] outside 45-55 % (live); `FLAGS[9]` W1C, sticky: a result left 45-55 %
  while the loop was reported locked. The DUTY bits cross into pclk by a two-flop synchroniser (the
  code changes at most once per 480 ns), the event by a toggle synchroniser.
- Ports added to friar_ctrl: `input dc_cmp` (from the cell's cmp), `output [4:0] dc_sel` (to the
  cell's sel4..sel0).
- Logic bench: case `duty` (tb/tb_cases.svh) on the model, with the cell as its equation in
  tb/tb_loop.sv (cmp = D > (34 + sel) % at each falling reference edge): the code at 50.3, 44.9,
  45.1, 54.9, 55.1 and 40.5 %, the health bit at each, the sticky flag and its W1C, a result within
  1.2 us of a step, the loop locked throughout. Run: `python3 benches/logic.py` (commit 1630924):
  case duty 20 checks, 0 failed, duty_conversion_us = 0.660; logic.failures = 0, reset test 19
  checks passed, fmon_error_pct = 0.0061 (unchanged).

## Figures against budgets

Runs: `ngspice -b benches/blocks/dcmon_tb.sp` at tt_27C_1v80, and copies with the ss_125C_1v71 and
ff_m40C_1v89 headers (the kit line changed, as `benches/blocks/misc_corners.sh dcmon` makes them);
the deck of commit f166875 and the netlist of commit e51eb72 (xschem/dcmon.sch, netlisted as the
Makefile does). The error is the reported duty (34.5 + code) minus
clk_out's duty at vdd/2, in percentage points; it holds the +-0.5 point of the 1 % step.

Each cell: clk_out's true duty -> code (reported duty), reported - true, health bit (out: outside
45-55 %), and vd (% of vdd, just before the last decision). The source duties are set at the ideal
source; the ring's output stage and outbuf move them by -0.3 to +2.0 points (the true duty is what
the monitor must read).

| point (source duty) | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| 1.0 GHz, 40 % | 40.46 -> 6 (40.5), +0.04, out, vd 40.32 | 39.67 -> 5 (39.5), -0.17, out, vd 39.51 | 41.54 -> 7 (41.5), -0.04, out, vd 41.44 |
| 1.0 GHz, 45 % | 45.60 -> 11 (45.5), -0.10, in, vd 45.46 | 44.84 -> 10 (44.5), -0.34, out, vd 44.75 | 46.59 -> 12 (46.5), -0.09, in, vd 46.54 |
| 1.0 GHz, 50 % | 50.69 -> 16 (50.5), -0.19, in, vd 50.61 | 50.01 -> 15 (49.5), -0.51, in, vd 49.94 | 51.69 -> 17 (51.5), -0.19, in, vd 51.58 |
| 1.0 GHz, 55 % | 55.73 -> 21 (55.5), -0.23, out, vd 55.73 | 55.12 -> 21 (55.5), +0.38, out, vd 55.10 | 56.75 -> 22 (56.5), -0.25, out, vd 56.79 |
| 1.0 GHz, 60 % | 60.95 -> 26 (60.5), -0.45, out, vd 60.99 | 60.30 -> 26 (60.5), +0.20, out, vd 60.31 | 61.96 -> 27 (61.5), -0.46, out, vd 61.92 |
| 750 MHz, 60 % | 60.82 -> 26 (60.5), -0.32, out, vd 60.87 | 60.19 -> 26 (60.5), +0.31, out, vd 60.27 | 61.67 -> 27 (61.5), -0.17, out, vd 61.74 |
| 750 MHz, 55 % | 55.73 -> 21 (55.5), -0.23, out, vd 55.73 | 55.10 -> 21 (55.5), +0.40, out, vd 55.12 | 56.58 -> 22 (56.5), -0.08, out, vd 56.60 |
| 750 MHz, 50 % | 50.60 -> 16 (50.5), -0.10, in, vd 50.62 | 49.97 -> 16 (50.5), +0.53, in, vd 49.98 | 51.49 -> 17 (51.5), +0.01, in, vd 51.54 |
| 750 MHz, 45 % | 45.53 -> 11 (45.5), -0.03, in, vd 45.47 | 44.86 -> 10 (44.5), -0.36, out, vd 44.85 | 46.37 -> 12 (46.5), +0.13, in, vd 46.38 |
| 750 MHz, 40 % | 40.48 -> 6 (40.5), +0.02, out, vd 40.39 | 39.77 -> 5 (39.5), -0.27, out, vd 39.68 | 41.37 -> 7 (41.5), +0.13, out, vd 41.34 |

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | name |
|---|---|---|---|---|
| worst reading error (10 points), points | **0.45** | **0.53** | **0.46** | dcmon_error_pct |
| vd - true duty (the averaging alone), points | -0.14 to +0.06 | -0.16 to +0.08 | -0.10 to +0.07 | dcmon_vd_pct_*, dcmon_true_pct_* |
| vd's drift between the first and the last decision | <= 2.2 mV | <= 5.3 mV | <= 1.0 mV | dcmon_vd_drift_mv_* |
| supply current of the cell | 11.6 uA | 10.1 uA | 13.6 uA | dcmon_idd_ua |
| power drawn from clk_out by the filter | 3.3 uW | 2.5 uW | 4.5 uW | dcmon_filter_uw |
| every measure found | 1 | 1 | 1 | dcmon_meas_ok |

Threshold bench (`ngspice -b benches/blocks/dcmon_th_tb.sp` at tt, copies with the ss and ff
headers): the decision's offset against the ideal tap (34 + code) % of vdd, held code, vd ramping
through the filter; the divider's end units put every tap 0.2 % of vdd (3.4-3.8 mV) low.

| code (ideal tap) | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| 6 (40 %) | -0.3 mV | -0.7 mV | +0.1 mV |
| 11 (45 %) | -0.4 mV | -0.1 mV | +0.0 mV |
| 15 (49 %) | +0.9 mV | +0.4 mV | +0.6 mV |
| 16 (50 %) | +1.1 mV | +0.5 mV | +0.8 mV |
| 20 (54 %) | +1.6 mV | +1.0 mV | -0.2 mV |
| 21 (55 %) | +1.7 mV | +1.1 mV | -0.1 mV |
| 27 (61 %) | +1.0 mV | +1.1 mV | -0.8 mV |
| largest magnitude (dcmon_th_offset_max_mv) | 1.7 mV | 1.1 mV | 0.8 mV |

Plot: `doc/plots/dcmon_error.png`, made by `make dcmon-plot` (the bench at the three corners side by
side, then `benches/plot_dcmon.py`). Run again on the cells of d7782cb (18-20 minutes a corner, three
at once), it printed the same worst errors, 0.45 / 0.53 / 0.46 points, and drew the same file.

Reading the tables: the averaging itself (vd against the true duty) stays within -0.16 to +0.08
point at every corner; the rest is the 1 % step (+-0.5 point) and what is left of the
decision's offset after the divider's shift (-0.7 to +1.7 mV, 0.1 point). The health bit matches
the true duty at all 30 points; the true duties nearest a limit were 44.84 % and 55.10 % (ss),
both read on the right side. Near a limit the bit can only be wrong within the reading error.
vd's drift is the filter still settling from the bench's 5-point steps during the first
decisions (MSB at 3.5 periods after the step); it is gone by the last bits, and a duty that holds
still has none. Before the divider's shift (same decks, netlist of commit f166875) the worst
readings were 0.45 / 0.62 / 0.46 points and ss put 55.12 % and 55.10 % inside 45-55 %.

## Benches and their cost

`benches/blocks/dcmon_tb.sp`: a 5.32 us transient at a 20 ps largest step, ten points of one
16-period window each after a 6-period lead-in; at each rising edge of ck where the logic acts, the
run stops (`stop when time > T`), reads cmp, alters the five sel sources and resumes (60 stops).
The true duty is read from clk_out's crossings at vdd/2 over four cycles near each window's end.
A measure that is not found sets dcmon_meas_ok = 0 and dcmon_error_pct = 1000.

`benches/blocks/dcmon_th_tb.sp`: seven transients of 1.75 us at 0.1 ns, one per code
(alterparam).

Cost, one thread, per corner (two runs side by side on the shared machine): dcmon_tb 12.7 min at
tt_27C_1v80, 13.4 min at ss_125C_1v71, 14.5 min at ff_m40C_1v89; dcmon_th_tb 4.8, 4.4 and 4.9 min.
This is over the few minutes a block bench should take: the ten windows of 16 reference periods at a
20 ps step make about 270,000 time points. Cheaper, not done: a 40 ps step (about 30 % faster, but
the true duty then moves by about 0.1 point), or fewer points at 750 MHz.

Under signoff: the deck runs as a deck bench (`signoff sim build/run/dcmon/x.toml dcmon --corner
tt_27C_1v80`, a copy of signoff/friar_clock.toml with dcmon in `[library] cells` and the
bench `name = "dcmon"`, `deck = "benches/blocks/dcmon_tb.sp"`, `minutes = 40`). On the netlist of commit e51eb72 it ran to its end
(60 stops) with every measure found, the same ten codes as the plain run, dcmon_error_pct = 0.50
(0.45 in the plain run: the true duty's crossings fall on other time points, about +-0.05 point),
dcmon_idd_ua = 11.65; 14.7 min of one core beside another run. The same on the netlist of commit
f166875 (before the divider's shift) gave 0.50 and the same codes. ss and ff were not run under
signoff.

## Power and area

Supply current of the cell (dcmon_idd_ua, mean over the run): the divider takes 9.2 uA at tt
(196 kOhm), the comparator, its clock inverter and the sel inverters the rest (about 2 uA at tt,
switching at 31.25 MHz and at each code change). The filter draws its power from clk_out (outbuf's
supply): dcmon_filter_uw, 2.5-4.5 uW. No power-down: the divider runs while vdd is up (an enable
would cost a switch in series with the string); the logic stops converting while the oscillator
is off.

Area estimate (not drawn): divider 100 poly units of 0.35 x 0.6-1.4 um with their heads, about
250-300 um2; R1 and R2, 46 um of 0.35 um poly, about 50 um2; 163 MOS, mostly 0.5-1 um wide, about
400 um2 with their taps and wiring; C1, C2 and CT (75 um2 of MIM) sit above the resistors. About
800 um2 in all (for instance 35 x 23 um). The logic adds rtl/dcmon.sv (about 15 flops) and seven
synchroniser pairs, one event crossing and one flag in the registers (about 20 flops), not yet
through the flow.

## Limits

- **Resolution 1 % (the reading is +-0.5 point by construction).** A finer step needs a longer
  divider and a sixth tree level (another 64 transmission gates) and a slower conversion.
- **Random offset not simulated.** The comparator's inputs are 1 x 0.3 um; a Pelgrom estimate with
  A_VT about 5 mV um gives about 9 mV rms, 0.5 % of vdd, so the 3-sigma reading error of a sample
  could reach about 2 points. Not run: no Monte Carlo (signoff's `samples` would do it). Fixes, not
  made: 4 x 1 um inputs (about 2.5 mV rms, with a larger kick to balance), or swapping the inputs on
  alternate conversions and averaging (offset cancels; four switches and a logic bit).
- The systematic offset of the decision (+3 to +5 mV in the threshold runs of the first divider)
  is centred by the divider's end units (0.2 % of vdd at every tap), leaving -0.7 to +1.7 mV; the
  shift is one value for all codes and corners.
- Range: codes 0 and 31 also mean "below 35 %" and "above 65 %". Only codes 5 to 27 were exercised
  (40-62 % true duty); the bottom taps at ss (0.58 V) leave the n-input comparator little
  overdrive and were not run.
- Settling: a conversion is 480 ns and reads a duty that has held for about 0.2 us (the filter);
  a new duty shows in DUTY within two conversions (1.2 us with the crossing, logic case `duty`).
  In the bench the filter is still settling during the first decisions after each 5-point step
  (dcmon_vd_drift_mv); the last bits see the settled value.
- The monitor reads clk_out at the output of outbuf, not at the clock tree's far end; a tree
  that distorts the duty is not seen.
- Schematic only: the tree's node capacitances and the kick balance between C2 and CT will move
  with layout; the extraction is to be rerun before the figures are trusted on silicon.

## Failures

Runs named "scratch" were decks in the run folder, not kept in the project.

- **Threshold offsets of -9 mV and beyond -40 mV** (first cut: each tree switch a single nfet or
  pfet, no capacitor on vt, C2 = 80 fF, 2.95 kOhm divider units; scratch threshold deck like
  dcmon_th_tb.sp, tt, codes 6 and 20). Seen: the tap node vt jumped by about 60 mV at each edge of
  ck, vd by 5-7 mV. Cause: the StrongARM's kick, the same charge on both inputs, on 20 fF at vt and
  80 fF at vd. Fix: CT = C2 = 60 fF (MIM), so the kick moves both inputs alike: offsets +0.8 to
  +2.5 mV in the same deck.
- **vt settled to 45.9 % instead of 50 % in 48 ns, and the 49 % tap had 1.3 MOhm behind it**
  (single-polarity tree: nfets for taps 34-49 %, pfets for 50-65 %; scratch step and .op decks, tt
  and ss). Cause: near mid-supply an nfet with its gate at vdd, or a pfet with its gate at 0, is
  barely on (body effect included). Fix: a transmission gate at every branch: 73-158 kOhm at tt and
  98-157 kOhm at ss over all codes.
- **Decision errors of 5-15 mV after a code step with two periods a bit** (transmission-gate tree,
  CT 60 fF; scratch step deck, tt and ss: the tap 48 ns after the step was up to 10 mV (tt) and
  14.5 mV (ss) off after a 16-code step). Cause: vt's time constant is about 17 ns (about 150 kOhm
  with CT and the tree's own 30-40 fF); wider switches would add about as much capacitance as they
  remove resistance (an estimate, not run). Fix: three periods a bit (80 ns, about five time constants); a conversion is 480 ns.
- **The bench's true duty moved by 0.7 point with the time step** (dcmon_tb with a sharp source,
  tanh gain 8: 40.26 % at a 20 ps largest step, 39.55 % at 50 ps). Cause: the behavioural source's
  own edges (about 40 ps) were sampled too coarsely. Fix: a softer source (gain 3, about 100 ps)
  sharpened by the two kit inverters, and a 20 ps largest step.
- **vd read high by 0.2-0.3 point in the bench** (first dcmon_tb prints). Cause: vd was read at the
  stop, 0.5 ns after the rising edge of ck, just after the precharge kick. Fix: vd is read before
  the falling edge that makes each decision.

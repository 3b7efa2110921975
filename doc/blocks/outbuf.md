# outbuf: clock output buffer

Schematic `xschem/outbuf.sch` (symbol `xschem/outbuf.sym`), bench `benches/blocks/outbuf_tb.sp`. First cut,
schematic only (no layout, no extraction).

## Ports (subcircuit order)

`ck clk_out vdd vss`

| port | dir | meaning and levels |
|---|---|---|
| ck | in | the ring's clock, rail to rail, up to about 1 GHz. Input gate about 4 fF. |
| clk_out | out | buffered clock, in phase with ck (four inversions), drives the 0.5 pF clock-tree load. |
| vdd, vss | inout | supply, 1.8 V +-5 %. |

## Circuit

Four static inverters, all L = 0.15 um (speed; jitter from this block is budgeted with the dividers):

| stage | n W (um) | p W (um) | fingers | reason |
|---|---|---|---|---|
| 1 | 1.0 | 2.2 | 1 | small input (ck already carries 15 fF) |
| 2 | 3.2 | 7.0 | 1 | x3.2 taper |
| 3 | 10 | 24 | 2 | x3.1 / x3.4 taper |
| 4 | 32 | 80 | 8 | 0.5 pF in <= 150 ps at ss; p 2.5x the n so rise and fall match |

Wire loads: cw_n1, cw_n2, cw_n3, 2 fF each (fan-out 1). Sum of W x L 24 um2. The load capacitor is
not in the cell: the bench instantiates 0.5 pF of `cap_mim_m3_1` (W = L = 15.66 um) on clk_out.

## Budgets against measured figures

Run: `ngspice -b benches/blocks/outbuf_tb.sp` at tt_27C_1v80; copies with the ss_125C_1v71 and
ff_m40C_1v89 headers made and run by `benches/blocks/misc_corners.sh outbuf` (in `build/run/misc/`).
Input: 1 GHz, 50 % duty, linear 150 ps ramps (120 ps 10-90 %), plus the 15 fF wire load of the ring's
clock net; figures from the eighth cycle, power averaged over cycles 7-10. The input capacitance is
the charge drawn by a second copy over one rising edge and the high half that follows, over vdd.

| budget | limit | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| rise 10-90 % | <= 150 ps | 93 ps | 119 ps | 70 ps | outbuf_rise_ps |
| fall 90-10 % | <= 150 ps | 75 ps | 107 ps | 50 ps | outbuf_fall_ps |
| duty (input 50 %) | 45-55 % | 51.1 % | 50.6 % | 51.7 % | outbuf_duty_pct |
| power, buffer + 0.5 pF, 1 GHz | 3.2 mW at tt | 2.62 mW | 2.59 mW | 2.65 mW | outbuf_power_mw |
| input capacitance | <= 10 fF | 4.0 fF | 4.0 fF | 4.0 fF | outbuf_cin_ff |
| delay ck to clk_out (rising) | (printed) | 253 ps | 314 ps | 197 ps | outbuf_delay_ps |
| clk_out swing, min to max | (printed) | 1.88 V | 1.78 V | 1.97 V | outbuf_swing_v |

`outbuf_pass` is 1 at all three corners. The load alone takes C V^2 f = 1.62 mW at tt. The swing
exceeds vdd by 80 mV at tt (overshoot and undershoot together; the bench does not split them), as
expected from the last stage's gate-drain capacitance coupling the stage-3 edge onto clk_out before
the output moves; the cause was not checked by a separate run.

## Benches and their cost

`benches/blocks/outbuf_tb.sp`. ck comes from the ring's output stage (a 1/2 um kit inverter standing
for the ring stage, then the ring's own 2/4 um buffer) on the ring's clock net (15 fF of wire and
div4_tspc's 3.6 fF), instead of linear 150 ps ramps; the input-capacitance copy has its own driver,
with the charge read at its pin (design review F5).

Cost, one thread, per corner: 2 s at tt_27C_1v80, 2 s at ss_125C_1v71, 2 s at ff_m40C_1v89, 2-6 s at
the four crossings.

Figures that moved at tt when the ideal sources gave way to the drivers (old: ideal source, new:
driven):

| figure | ideal source | driven |
|---|---|---|
| outbuf_duty_pct | 51.1 % | 50.3 % |
| outbuf_delay_ps | 252.7 ps | 247.9 ps |

Unchanged: rise 92.8 ps, fall 74.8 ps, power 2.62 mW, input 4.0 fF, swing 1.88 V, outbuf_pass 1.

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh outbuf`): rise 119 / 70 ps, fall 107 / 50 ps, duty 50.0 / 51.1 %,
delay 316 / 189 ps, outbuf_pass 1.

Runs: `ngspice -b benches/blocks/outbuf_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe (drivers)
against the same deck at commit d675334 (ideal sources), the same netlists; costs are seconds of one
core on the shared machine with two runs side by side; the crossings' costs are those of
`benches/crossings.sh` (doc/crossings.md), the ss and ff costs of `benches/blocks/misc_corners.sh`.

## Failures

None met. One tuning step: with p = 2.2 x n in every stage the rise at ss was 132 ps against a 106 ps
fall (outbuf_tb, copy at ss_125C_1v71); stage 3 and 4 p widened to 2.4x and 2.5x: 119 ps.

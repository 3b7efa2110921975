# div4_tspc: TSPC divide-by-4 (ck2, ck4)

Schematic `xschem/div4_tspc.sch`, symbol `xschem/div4_tspc.sym`, bench `benches/blocks/div4_tspc_tb.sp`.
38 transistors (nfet_01v8_lvt, pfet_01v8, all L = 0.15 µm) and 12 wire capacitors `cw_*`.

## Ports (subcircuit order: `ck rstb ck4 ck2 vdd vss`)

| port | dir | meaning | levels |
|---|---|---|---|
| ck | in | oscillator clock from the ring's buffer, 250 MHz to 2.6 GHz | rail to rail; edges up to about 1 ns divide correctly (sine case). Load: one inverter, 3.6 fF measured |
| rstb | in | active-low reset | static CMOS level. Low: ck2 and ck4 low |
| ck4 | out | ck / 4, 50 % duty, toggles on each falling edge of ck2 | rail to rail; drives div678, div4_mon, ssc (6 fF of `cw_ck4` inside) |
| ck2 | out | ck / 2, toggles on each falling edge of ck | rail to rail; drives ssc (2 fF of `cw_ck2` inside) |
| vdd, vss | | 1.8 V supply, ground | draws no bias current: CMOS logic only, 97 µA mean at 1 GHz (tt) |

## Circuit

`ck` → inverter `cki` (squares slow ring edges; the only gate on `ck`) → TSPC stage 1 → `q1` →
inverter `n1` → inverter → `ck2`. TSPC stage 2 is clocked by `n1` (= ck2 inverted) → `q2` →
two inverters → `ck4`. Each stage is the nine-transistor true-single-phase toggle flip-flop with
its output fed back to its input (D = Q): node A = not D while the clock is low; B = not A,
precharged high while the clock is low and evaluated when it rises; Q = not B while the clock is
high. So stage 1 toggles on rising edges of `cki` (falling edges of `ck`) and stage 2 on rising
edges of `n1` (falling edges of `ck2`).

A TSPC output rises two stages after the clock edge (B falls, then the Q pull-up) and falls one
stage after it (the clocked two-stack), which skews duty. The sizes balance the two: wide B
evaluate and Q pull-up, narrow Q pull-down, and in stage 2's buffer a wide p in the first
inverter (reasons beside each device in the schematic).

Reset (active low, one inverter makes `rst`): in each stage an n-device holds A low, a series
p-device stops A's pull-up, a p-device holds B high (so the Q pull-up is off even with the clock
stopped high) and an n-device pulls Q low. Assertion is asynchronous: ck2 and ck4 fall at once.
Release acts on clock edges only: A can rise only while its clock is low, so ck2 first rises on a
falling edge of `ck` and ck4 first rises on the following falling edge of ck2. Measured: the
first ck4 rising edge comes 1.65 (tt), 2.77 (ss), 1.58 (ff) ck periods after rstb rises
(`div4_rst_release_ckperiods`, `benches/blocks/div4_tspc_tb.sp`, release at 30.3 ns, 1 GHz).

## Phase relation for the sensing circuit

Per ck4 period (four ck periods T), with d the delay from a ck2 falling edge to the ck4 edge it causes:

```
ck   falling edges:   0     T     2T    3T    4T
ck2:                  fall  rise  fall  rise  fall
ck4:                  falls at 0+d        rises at 2T+d        falls at 4T+d
after ck4 falls: ck2 low for T - d, high for T, then ck2 falls and ck4 rises d later
```

Measured d (VDD/2 crossings, `benches/blocks/div4_tspc_tb.sp`, 1 GHz in, 15 fF on ck4, 4 fF on ck2):

| corner | ck2 fall → ck4 rise | ck2 fall → ck4 fall |
|---|---|---|
| tt_27C_1v80 | 172 ps | 173 ps |
| ss_125C_1v71 | 213 ps | 234 ps |
| ff_m40C_1v89 | 145 ps | 136 ps |

For about d after each ck2 falling edge the pair (ck4, ck2) still shows the old ck4 with ck2 low:
(0, 0) for d after the ck2 edge that makes ck4 rise, and (1, 0) for d after the edge that makes it
fall. The two states with ck2 high, (0, 1) and (1, 1), are clean one-period slots. A decoder of the
ck2-low slots must allow for d.

## Budget against measurement (`benches/blocks/div4_tspc_tb.sp`)

| item | budget | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| divides at 250 MHz (ring slowest, ss) | 1 | 1 (`div4_ok_f0250`) | 1 | 1 |
| divides, 250 MHz sine (slow edges) | 1 | 1 (`div4_ok_f0250s`) | 1 | 1 |
| divides at 2.6 GHz (ring fastest, ff) | 1 | 1 (`div4_ok_f2600`) | 1 | 1 |
| highest input that divides, of 250 … 3500 MHz | ≥ 2.6 GHz at ff | 3.5 GHz | 3.0 GHz (3.5 fails) | 3.5 GHz |
| ck4 duty, 250 MHz to 2.6 GHz | 50 ± 3 % | 49.87–49.95 % | 49.99–51.38 % | 49.29–49.93 % |
| ck4 duty at 1 GHz | 50 ± 3 % | 49.93 % | 50.39 % | 49.68 % |
| ck2 duty at 1 GHz | (not budgeted) | 49.29 % | 49.52 % | 49.17 % |
| power at 1 GHz | ≤ 0.5 mW (tt) | 174 µW | 161 µW | 189 µW |
| ck input capacitance | ≤ 10 fF | 3.56 fF | 3.64 fF | 3.58 fF |
| rstb low holds ck2, ck4 low (ck running) | 1 | 1 (`div4_rst_ok`) | 1 | 1 |

The input sweep is 250, 500, 750, 1000, 1500, 2000, 2600, 3000, 3500 MHz, 50 ps edges; each
frequency prints `div4_ok`, both duties and both delays. Division is judged on 6 ck4 periods
(each 4 T ± 2 %) and 12 ck2 periods (24 T ± 1 %) after reset release, plus the edge order above.
Power is the supply current over 4 ck4 periods; input capacitance is the charge drawn from the
ideal ck source on one rising edge divided by VDD.

Also run, not in the committed bench: the same bench with the input list 20, 50, 100 MHz at
ss_125C_1v71 (scratch copy in build/run/div/): all three divide, duty 50.0 %, so the dynamic
nodes hold at 125 °C far below the slowest ring setting.

## Benches and their cost

`benches/blocks/div4_tspc_tb.sp`. ck comes from the ring's output stage (a 1/2 um kit inverter
standing for the ring stage, then the ring's own 2/4 um buffer) on the ring's clock net (15 fF of
wire and the output buffer's 4 fF); rstb from a small logic buffer (design review F5). The slow-edge
case, once a 250 MHz sine from an ideal source, is now the same pulse through a weak final inverter
(0.84/1.68 um, L = 1 um, on its own first inverter), whose 10-90 % edge at the pin is 1.19 ns at 250
MHz, as a 0-VDD sine's is.

Cost, one thread, per corner: 13 s at tt_27C_1v80, 26 s at ss_125C_1v71, 25 s at ff_m40C_1v89, about 23 s at the four crossings.

Figures that moved at tt when the ideal sources gave way to the drivers (old: ideal source, new:
driven):

| figure | ideal source | driven |
|---|---|---|
| div4_cin_ck_ff | 3.56 fF | 3.82 fF |
| div4_dly_ck4f_ps_f0250 | 171.5 ps | 177.0 ps |
| div4_dly_ck4r_ps_f0250s / _ck4f_ps_f0250s | 198.0 / 183.1 ps | 201.8 / 188.9 ps |
| div4_rst_release_ckperiods | 1.65 | 1.75 |

Unchanged: every input from 250 MHz to 3.5 GHz and the slow-edge case divides, ck4 duty 49.87-50.36
%, power 173.6 uW, reset holds. New figures: div4_ck_edge_ps, the 10-90 % rise of ck at the pin, 88
ps at 1 GHz (tt), and div4_ck_edge_ps_s, 1191 ps in the slow-edge case (a 250 MHz sine from 0 to VDD
has 1.18 ns).

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh div4_tspc`): divides up to 3.0 / 3.5 GHz as with the ideal source
(3.5 GHz fails at ss), the slow-edge case divides (ck edge 1.40 / 0.96 ns), ck edge at 1 GHz 104 /
75 ps, ck4 duty at 1 GHz 50.4 / 49.7 %, input 3.79 / 3.70 fF.

Runs: `ngspice -b benches/blocks/div4_tspc_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe
(drivers) against the same deck at commit d675334 (ideal sources), the same netlists; costs are
seconds of one core on the shared machine with two runs side by side; the crossings' costs are those
of `benches/crossings.sh` (doc/crossings.md), the ss and ff costs of
`benches/blocks/misc_corners.sh`.

## Loads and wires

Inside the cell: `cw_cki` 6 fF, `cw_a1`, `cw_b1`, `cw_a2`, `cw_b2`, `cw_m2` 2 fF, `cw_q1`, `cw_q2`
4 fF, `cw_n1` 8 fF, `cw_rst` 8 fF (2 fF per fan-out), `cw_ck4` 6 fF (three loads), `cw_ck2` 2 fF.
In the bench: 15 fF of gates on ck4 (div678 3.1 fF and div4_mon 3.1 fF, as their benches measure;
ssc 8.4 fF, the charge of the ck4 gates in the present ssc netlist) and 4 fF on ck2 (ssc 3.8 fF).

## Not run

Phase noise and jitter of the divider (its share of the 3 ps "dividers + buffer" row), supply
sensitivity, mismatch (Monte Carlo), the sf/fs corners, reset with the clock stopped (designed for,
not simulated), layout and extraction.

## Failures

- ck4 duty low in the first cut: 48.0 % at 1 GHz and 44.9 % at 2.6 GHz (tt_27C_1v80, scratch bench
  build/run/div/qt.sp, 11 fF on ck4); ck2 47.6 % at 1 GHz. Cause: the TSPC output rises two stages
  after the clock edge and falls one stage after it; ck4 rose 76 ps later after a ck2 edge than it
  fell. Fix: stage 2 B evaluate 0.84 → 1.5 µm, Q pull-up 1.0 → 2.0 µm, Q pull-down 0.84 → 0.6 µm;
  buffer 0.42/0.84 → 0.6/1.68 µm and ck4 driver 0.84/1.68 → 1.0/2.0 µm; stage 1 likewise
  (1.2, 1.8, 0.8 µm). Now 49.93 % at 1 GHz (tt) and within 49.0–52.1 % wherever it divides.
  A first try with stage 1 as wide as stage 2 overshot (ck2 54.7 % at 2.6 GHz, tt).

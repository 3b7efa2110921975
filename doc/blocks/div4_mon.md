# div4_mon: monitor divider ck16 = ck4 / 4

Schematic `xschem/div4_mon.sch`, symbol `xschem/div4_mon.sym`, bench `benches/blocks/div4_mon_tb.sp`.
52 transistors (nfet_01v8, pfet_01v8, L = 0.15 µm), 7 wire capacitors `cw_*`.

## Ports (subcircuit order: `ck4 rstb ck16 vdd vss`)

| port | dir | meaning | levels |
|---|---|---|---|
| ck4 | in | oscillator / 4 from div4_tspc, ≤ 500 MHz | rail to rail; load one inverter, 3.10 fF measured |
| rstb | in | active-low reset | low: both flip-flops 0, ck16 low |
| ck16 | out | ck4 / 4 = oscillator / 16 (62.5 MHz at 1 GHz), 50 % duty, edges on ck4 rising edges | rail to rail; 2 fF of `cw_ck16` inside (one logic input) |
| vdd, vss | | 1.8 V supply, ground | no bias current (CMOS logic), 16 µA mean at 250 MHz in (tt) |

## Circuit

A 2-bit Johnson counter: d0 = not q1, d1 = q0; states 00 → 10 → 11 → 01 (q0 q1), all four in
the loop, so it is self-starting. ck16 = q1 through two inverters. The flip-flops are the same
static transmission-gate master-slave cells with asynchronous reset as in div678 (master
NAND(m1, rstb), slave NOR(s1, rst)); one local clock pair from two inverters.

Reset: assertion is asynchronous (ck16 low at once); after release ck16 first rises on the 2nd
ck4 rising edge: 2.04 ck4 periods after rstb rises at 60.3 ns (tt; 2.07 ss, 2.02 ff,
`div4_mon_rst_release_ck4periods`).

## Budget against measurement (`benches/blocks/div4_mon_tb.sp`, ck4 ideal 250 MHz, 50 ps edges)

| item | budget | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| ratio (`div4_mon_ratio`) | 4 | 4.000 | 4.000 | 4.000 |
| ok (`div4_mon_ok`) | 1 | 1 | 1 | 1 |
| ck16 duty | (not budgeted) | 49.6 % | 49.7 % | 49.5 % |
| ÷4 at ck4 = 500 MHz (`div4_mon_fmax_ok`) | ≤ 500 MHz in | 1 | 1 | 1 |
| rstb low holds ck16 low (`div4_mon_rst_ok`) | 1 | 1 | 1 | 1 |
| power at 250 MHz (`p_div4_mon_uw`) | with div678 ≤ 0.4 mW (tt) | 28.6 µW | 26.6 µW | 30.9 µW |
| power with div678 (`p_div678_uw` from benches/blocks/div678_tb.sp) | ≤ 0.4 mW (tt) | 71.1 µW | 65.7 µW | 77.2 µW |
| ck4 input capacitance (`div4_mon_cin_ck4_ff`) | small | 3.10 fF | 3.17 fF | 3.14 fF |

Power is the supply current over two ck16 periods; the input capacitance is the charge drawn
from the ideal ck4 source on one rising edge divided by VDD.

## Benches and their cost

`benches/blocks/div4_mon_tb.sp`. ck4 comes from div4_tspc's ck4 output stage (two kit inverters,
nfet_01v8_lvt 0.6 / pfet 1.68 um, then 1.0 / 2.0 um) on the loop's ck4 net (17.5 fF: div4_tspc's
wire, div678's and the ssc's gates); rstb from a small logic buffer (design review F5); the input
charge is read at the pin. 2 transients.

Cost, one thread, per corner: 3 s at tt_27C_1v80, 4 s at ss_125C_1v71, 5 s at ff_m40C_1v89, 4-6 s at
the four crossings.

Figures that moved at tt when the ideal sources gave way to the drivers (old: ideal source, new:
driven):

| figure | ideal source | driven |
|---|---|---|
| div4_mon_cin_ck4_ff | 3.10 fF | 3.16 fF |
| div4_mon_rst_release_ck4periods | 2.04 | 2.08 |

Unchanged: ratio 4.000, ok, fmax_ok, rst_ok 1, duty 49.5 %, power 28.5 uW.

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh div4_mon`): divides by 4 at 250 and 500 MHz, reset holds, input 3.19
/ 3.11 fF.

Runs: `ngspice -b benches/blocks/div4_mon_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe
(drivers) against the same deck at commit d675334 (ideal sources), the same netlists; costs are
seconds of one core on the shared machine with two runs side by side; the crossings' costs are those
of `benches/crossings.sh` (doc/crossings.md), the ss and ff costs of
`benches/blocks/misc_corners.sh`.

## Not run

Jitter (ck16 only counts, it does not set the loop phase), mismatch, sf/fs corners, reset with
ck4 stopped, layout and extraction.

## Failures

- Reset left the master latches holding a 1 (the flip-flop shared with div678; cause and fix in
  doc/blocks/div678.md). Here it only shifted the phase of ck16, since state 11 is in the loop.
- Bench: the first run printed `div4_mon_ok = 0` (tt) because the reset pulse of the reset test
  (from 30.3 ns) cut the third ck16 period (to 40.5 ns) of the ratio window. Fix: the reset pulse
  moved to 45.3–60.3 ns, after the window.

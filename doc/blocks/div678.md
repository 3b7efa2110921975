# div678: feedback divider ÷6 / ÷7 / ÷8 of ck4

Schematic `xschem/div678.sch`, symbol `xschem/div678.sym`, bench `benches/blocks/div678_tb.sp`.
114 transistors (nfet_01v8, pfet_01v8, L = 0.15 µm), 10 wire capacitors `cw_*`.

## Ports (subcircuit order: `ck4 r0 r1 rstb fb vdd vss`)

| port | dir | meaning | levels |
|---|---|---|---|
| ck4 | in | oscillator / 4 from div4_tspc, ≤ 500 MHz | rail to rail; load one inverter, 3.13 fF measured |
| r0, r1 | in | ratio code r1 r0: 00 → ÷6 (N = 24), 01 → ÷7 (N = 28), 10 → ÷8 (N = 32), 11 → ÷8 | static CMOS levels; change only with the loop open |
| rstb | in | active-low reset | low: all four flip-flops 0, fb low |
| fb | out | ck4 / ratio to the PFD and BBPD; both edges on ck4 rising edges | rail to rail; 4 fF of `cw_fb` inside (PFD + BBPD) |
| vdd, vss | | 1.8 V supply, ground | no bias current (CMOS logic), 24 µA mean at the plan point (tt) |

## Circuit

A 4-bit Johnson (twisted-ring) counter clocked by ck4: d1 = q0, d2 = q1, d3 = q2 and

    d0 = not( (q2 | r1) & (q3 | e)  |  q0b & (q1 | q2) ),   e = not(r0 | r1),  q0b = not q0

- r1 r0 = 00: d0 = not q2, a 3-stage Johnson ring, ÷6; fb = q3 (q2 one period later): 3 high, 3 low.
- 01: d0 = not(q2 & q3): 1000 1100 1110 1111 0111 0011 0001 (q0..q3), ÷7; fb 4 high, 3 low.
- 10 and 11: d0 = not q3, ÷8; fb 4 high, 4 low.

The term q0b & (q1 | q2) makes the counter self-starting: in every counting loop it is true only
where d0 is 0 anyway, and from any of the 16 states the counter reaches its loop within 3 ck4
edges (state table of the equation above, enumerated for all four codes). The loops also map into
each other, so a ratio change while counting lands in the new loop.

fb is q3 through two inverters: each fb edge is a flip-flop output on a ck4 rising edge (retimed).
The flip-flops are static transmission-gate master-slave cells, rising-edge, with asynchronous
reset: master NAND(m1, rstb), slave NOR(s1, rst), so both latches hold a 0 in reset. One local
clock pair (ckb, ckd) from two inverters serves all four flip-flops; ck4 sees one inverter.

Reset: assertion is asynchronous (fb low at once); after release the first fb rising edge is the
4th ck4 rising edge, e.g. 4.07 ck4 periods after rstb rises at 60.3 ns (tt; 4.10 ss, 4.04 ff,
`div678_rst_release_ck4periods`). A release within a flip-flop's setup window of a ck4 edge can
move this by one ck4 period.

## Budget against measurement (`benches/blocks/div678_tb.sp`, ck4 ideal 250 MHz, 50 ps edges)

| item | budget | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| ratio 00 / 01 / 10 / 11 (`div678_ratio_rXX`) | 6 / 7 / 8 / 8 | 6.000 / 7.000 / 8.000 / 8.000 | same | same |
| all four ratios ok (`div678_ok_rXX`) | 1 | 1 | 1 | 1 |
| fb high time, ÷6 / ÷7 / ÷8 (ck4 periods) | ≥ 2 | 2.97 / 3.97 / 3.97 | 2.97 / 3.97 / 3.97 | 2.97 / 3.97 / 3.97 |
| ck4 rising → fb rising (÷8) | retimed to ck4 | 539 ps | 684 ps | 431 ps |
| ÷7 at ck4 = 500 MHz (`div678_fmax_ok`) | ≤ 500 MHz in | 1 | 1 | 1 |
| self-start from state 0100, ÷6 and ÷8 (`div678_selfstart_ok_rXX`) | — | 1, 1 | 1, 1 | 1, 1 |
| rstb low holds fb low (`div678_rst_ok`) | 1 | 1 | 1 | 1 |
| power at 250 MHz, ÷8 (`p_div678_uw`) | with div4_mon ≤ 0.4 mW (tt) | 42.5 µW | 39.1 µW | 46.3 µW |
| power with div4_mon (`p_div4_mon_uw`, benches/blocks/div4_mon_tb.sp) | ≤ 0.4 mW (tt) | 71.1 µW | 65.7 µW | 77.2 µW |
| ck4 input capacitance (`div678_cin_ck4_ff`) | small | 3.13 fF | 3.16 fF | 3.12 fF |

Power is the supply current over two fb periods at ÷8 (the N = 32, 1 GHz plan point); the
input capacitance is the charge drawn from the ideal ck4 source on one rising edge divided by VDD.
The delay from ck4 to fb is 2 clock inverters, the flip-flop and 2 output inverters; it is inside
the loop and shifts only the output phase, by a corner-dependent 0.43–0.68 ns.

Also run, not committed: a scratch chain (build/run/div/chain.sp: div4_tspc at 1 GHz driving
div678 at ÷8 and div4_mon, ssc gates as capacitors) divides by 32.00 and 16.00 at tt_27C_1v80 and
ss_125C_1v71 with the committed netlists.

## Benches and their cost

`benches/blocks/div678_tb.sp`. ck4 comes from div4_tspc's ck4 output stage (two kit inverters,
nfet_01v8_lvt 0.6 / pfet 1.68 um, then 1.0 / 2.0 um) on the loop's ck4 net (17.5 fF: div4_tspc's
wire, div4_mon's and the ssc's gates); r0, r1 and rstb from small logic buffers (design review F5);
the input charge is read at the pin. 9 transients.

Cost, one thread, per corner: 26 s at tt_27C_1v80, 46 s at ss_125C_1v71, 61 s at ff_m40C_1v89, 37-44 s at the
four crossings.

Figures that moved at tt when the ideal sources gave way to the drivers (old: ideal source, new:
driven):

| figure | ideal source | driven |
|---|---|---|
| div678_tckq_ps_r00 / r01 / r10, r11 | 533 / 539 / 539 ps | 566 / 574 / 574 ps |

Unchanged: every ratio, fb high times, fmax_ok, self-start, reset, power 42.4 uW, div678_cin_ck4_ff
3.12 fF, release 4.10 ck4 periods. The clock-to-fb delay grows by 33-35 ps because ck4 now arrives
with the divider stage's own edge (it is measured from the pin's 50 % crossing).

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh div678`): every ratio, self-start, reset and the 500 MHz case pass;
ck4 to fb 733 / 459 ps (684 / 431 ps with the ideal source); input 3.19 / 3.19 fF.

Runs: `ngspice -b benches/blocks/div678_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe (drivers)
against the same deck at commit d675334 (ideal sources), the same netlists; costs are seconds of one
core on the shared machine with two runs side by side; the crossings' costs are those of
`benches/crossings.sh` (doc/crossings.md), the ss and ff costs of `benches/blocks/misc_corners.sh`.

## Not run

Jitter, supply sensitivity, mismatch, sf/fs corners, a ratio change while counting (argued from
the state table, not simulated), reset with ck4 stopped, layout and extraction.

## Failures

- Reset left the master latch holding a 1. Cause: the master gate was NOR(m1, rst), which forces
  m2 = 0, the master's encoding of a 1, while the slave NOR forced Q = 0; a release while ck4 was
  high passed the 1 to all four outputs, and the first fb edge came on the 2nd ck4 edge after
  release (fb at 8.55 ns instead of about 16 ns; first run of a chain bench since replaced by the
  per-cell benches, tt_27C_1v80). Fix: the
  master gate is NAND(m1, rstb), so m2 = 1 (a stored 0) in reset, as in the slave.
- The plain Johnson counter was not self-starting: at ÷6 the states 010 / 101 of q0..q2 form a
  2-cycle (fb = ck4 / 2), and at ÷8 the eight states outside the loop form a second 8-cycle with
  several fb pulses per period. Reset always starts in 0000, but a clock glitch could leave the
  counter there. Cause: the twisted-ring feedback alone. Found from the state table; shown by the
  self-start runs: with the new term disabled (q0b tied low, scratch netlist
  build/run/div/div678_nofix.spice) the bench prints `div678_selfstart_ok_r00 = 0` and
  `div678_selfstart_ok_r10 = 0` (tt). Fix: the term q0b & (q1 | q2) in the feedback gate; now 1
  at every corner.
- Bench: `vector(4)` in ngspice holds 0 1 2 3, not zeros, so the first ÷7 run drove r1 to 1 V and
  read ÷8. Fix: `0 * vector(4)`. Also, vectors made after a `tran` are not visible after the next
  one; the bench makes its persistent vectors before the first `tran` (the const plot).

# bbpd: bang-bang phase detector

The bang-bang flop decides, once a reference period, whether fb rose before or after ref at the
PFD's inputs. The phase-error monitor trims the sensing current until these votes are even, so the
flop's decision point is where the loop settles. Schematic `xschem/bbpd.sch` (symbol
`xschem/bbpd.sym`), block bench `benches/blocks/bbpd_tb.sp`, sign-off bench `benches/detect.sp`
(row detector_offset). Schematic only, with estimated wire loads.

## 1. Ports

The subcircuit order is `ref fb bb vdd vss`.

| port | dir | function |
|---|---|---|
| ref | in | reference, 31.25 MHz, full swing, the PFD's ref net. Acts on its rising edge. |
| fb | in | feedback from div678, the PFD's fb net. Same input inverter as ref, so the load is equal (8.6 fC a rising edge at tt). |
| bb | out | 1 when fb rose after ref (fb late), 0 when fb rose first. Set 0.31-0.77 ns after the later rising edge and held until the next decision. Drives one logic input. |
| vdd, vss | inout | supply, 1.8 V ± 5 %. No bias current. |

## 2. Circuit

The front end has the nine-NAND structure of the PFD: per side an input inverter, an edge gate, a
re-arm latch and an output NAND3 that goes low when its edge has arrived. A common reset clears
both sides once both have arrived. It is a NAND of x1, x2, y1 and y2 built as two mirrored
four-high stacks and followed by four inverters (three with L = 0.5 µm), so the requests stay up
long enough for the arbiter to resolve before they drop together. Because both requests are
cleared by the one reset, the loser is never granted when the winner's input falls, whatever the
divider's duty.

The requests drive a mutual-exclusion element of two cross-coupled NAND2, mirror images with the
request at the bottom of each stack. A metastability filter follows: each grant is driven by a
pMOS whose source is the other NAND's output, so a grant rises only once the pair has split by a
pMOS threshold. A NOR latch holds the decision, bb is its buffered output, and a dummy inverter
gives both latch nodes the same load.

The decision path (input inverters, edge gates, output NAND3s, request inverters and the mutex) is
drawn at three times the unit width at L = 0.15 µm: input inverters 2.52/1.26 µm, edge gates
2.52 µm, NAND3s 3.78 µm p and 7.56 µm n, request inverters 5.04/2.52 µm, mutex 2.52 µm. Its
mismatch sets the flop's offset (section 4). The cell has 88 transistors, 27.9 µm² of W × L, and
84 fF of estimated wire load (2 fF a fan-out) on its 23 internal nets.

## 3. Block bench

`benches/blocks/bbpd_tb.sp` drives ref and fb each through two kit inverters sized as div678's
output stage, with 12 fF on each input, so the flop's own symmetry is measured. For every offset
(±1, 2, 5, 10, 15, 20, 30, 40, 100 and 2000 ps, and 0) a period at 2 ns of the opposite sign first
sets bb to the wrong level, then two periods at the offset must each set bb to its sign. The
figures below are from the netlist of commit 180d5c9, run with ngspice at each corner's kit header
in `build/run/detect/`, 8.5-9.8 s of one core a corner.

| quantity | budget | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| offset (bbpd_offset_ps) | ≤ 30 ps | 0 (between −1 and +1) | 0 (between −1 and +1) | 0 (between −1 and +1) |
| wrong decisions, failed presets, failed measures | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| bb at +100 ps / −100 ps | 1 / 0 | 1.80 V / 0.5 µV | 1.71 V / 12 µV | 1.89 V / 0.03 µV |
| later edge to bb rising / falling | — | 441 / 562 ps | 615 / 773 ps | 314 / 407 ps |
| charge on ref / fb, one rising edge | equal | 8.57 / 8.60 fC | 8.25 / 8.26 fC | 9.13 / 9.12 fC |
| supply power at zero offset | part of 0.5 mW | 44.5 µW | 42.0 µW | 47.9 µW |

At an exactly zero offset the schematic is symmetric, the filter keeps both grants low, and bb
holds its previous level (0 after the preset). The model's fit bench (`benches/blocks/fit_detect_tb.sp`,
tt) reads bb_offset_s = −2 ps at its 4 ps resolution, as on the first cut.

## 4. Decision point in the loop (detect)

`benches/detect.sp` places the flop as `spice/pll_core.spice` does. The PFD and the flop share
ref_in and fb, the pump with its 2 fF wires loads the PFD's outputs, the bias cell feeds the pump,
vcset holds vc on Cp, and ref_in also carries the vcmon clock input and 6 fF of wire, fb 8 fF.
A gate of the logic's size loads bb. ref_in comes from an ideal source through 50 Ω and the two
kit inverters of the loop benches, fb through a replica of div678's output stage (its last flop
gate with the loads on q3, then its fbb and fb inverters). The two paths differ, so the edges
reach the pins with unequal slopes, as in the loop.

Each step is an 18.5 ns transient: a common clearing pulse on both inputs, a preset period with
fb 2 ns early (bb must read low), then the test edges. The first step, at zero offset at the
sources, gives the drivers' skew (199-307 ps). Ten more halve a bracket of ±100 ps at the pins by
moving fb's source edge, and every step reads the fb − ref delay at the VDD/2 crossings of ref_in
and fb. The decision point is the mean of the pin delays of the last step that read 0 and the
last that read 1, which lie 0.15-0.41 ps apart. Every measure is checked, bb must sit within 10 % of
a rail 3.5 ns after the test edges, and the preset's pin skew must repeat to 10 fs at every step,
which shows that the mismatch sample holds across the steps. With trtol = 1 and a 20 ps largest
step the result stays within 0.2 ps of the same deck at a 2 ps largest step (tt sample 12 and ss).

The offset_ps figures of the two sizings, from `signoff sim signoff/friar_clock.toml detect`, are
given in the table below: `--corner NAME --samples 0` for the columns without mismatch, and
`--samples 20` at tt for the statistic that the row judges (seeds 1 to 20, three sigma about the
mean, both ends within ±30 ps).

| sizing (commit) | tt | ss | ff | mean, 20 seeds | sigma | mean − 3σ, mean + 3σ | detector_offset |
|---|---|---|---|---|---|---|---|
| first cut, unit widths (a6dc643) | 4.63 ps | 6.00 ps | 3.32 ps | 8.73 ps | 8.48 ps | −16.72, 34.18 ps | missed |
| decision path at 3 × (180d5c9, deck 75ee0e3) | 3.02 ps | 3.61 ps | 2.12 ps | 4.17 ps | 2.42 ps | −3.09, 11.42 ps | met |

The offsets of the 20 seeds in the two sizings correlate at 0.98, and sigma fell by 3.5 where the
device areas alone give √3. The path's internal edges are also faster against its fixed wire loads
(bb comes 30 % sooner), which most likely turns each threshold mismatch into less time. The mean without mismatch, 2-4 ps of fb late, comes from the
unequal drivers and loads of ref_in and fb. The first cut's ss and ff figures are from the deck
just before a6dc643, which fed the drivers from a supply of their own; that change moved the tt
figure by 0.1 ps.

Cost, one core: the detect bench with the loads of vc (pump, bias, vcmon, vcset, Cp) takes 168 s
at tt without mismatch (signoff sim, two runs side by side; 157 s on the cells before the pump DAC,
617602e), and 2.6-3.7 minutes a mismatch sample beside the other benches in a clean-clone CI run
of 5ee4c03 that was stopped at 81 minutes. The 20.0 s a sample recorded here earlier is not what
the present deck costs.

## 5. Integration notes

- bb = 1 means fb late (ref rose first). bb settles within 0.8 ns of the later edge and is
  stable for the rest of the period, so the logic samples it on the next ref edge.
- The operating point can leave one side of the front end armed, so the first decision after the
  supply comes up may be wrong. The benches clear it with a common pulse on both inputs, and the
  logic's majority vote skips the first period after start.
- The tripled input inverter adds about 3 fF to ref_in and to fb. The loop and model benches were
  not run again after the resizing. The fit bench's bb_offset_s is unchanged.

## 6. Failures

1. First decision after power-up wrong (10 of 20 presets in the first block bench). The operating
   point settled with the ref side of the front end already arrived. Fixed in the benches by a
   common clearing pulse, noted for the logic in section 5.
2. The first cut missed detector_offset: mean + 3σ was 34.18 ps over 20 seeds at tt (a6dc643).
   Minimum-width devices in the decision path carried the kit's largest mismatch. Fixed by the
   decision path at three times the width (180d5c9): 11.42 ps.

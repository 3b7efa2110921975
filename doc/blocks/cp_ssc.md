# cp_ssc: the drawn pump-and-sensing cell

Schematic `xschem/cp_ssc.sch` (symbol `xschem/cp_ssc.sym`): the charge pump `cp`, the sensing
circuit `ssc` (with Cx) and the loop capacitor `cp_mim` (Cp) on one vc, exactly as
`spice/pll_core.spice` joins them. Layout script `layout/cp_ssc.tcl` (Magic, the kit's device
generators); configuration `signoff/cp_ssc.toml` (kind analog, the locked rows of
`signoff/cp_ssc.limits.toml`); bench `benches/cpssc.sp`; planted fault
`tests/faults/cp_ssc_phi2_open.patch`; plot `doc/plots/cp_ssc_layout.png` (`tools/plot_layout.py`).

## Ports (subcircuit order)

`up upb dn dnb cp_en ck4 ck2 r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en set vc icp issc vdd vss`

The pump's ports keep their meaning (doc/blocks/cp.md), its enable renamed `cp_en` (pll_core's net);
the sensing circuit's ports keep theirs (doc/blocks/ssc.md); `r0`, `r1`, `vc`, `vdd`, `vss` are
common. Every port is labelled on metal in the top cell: vc, vss and vdd on metal 2 in the spine at
the left edge, the others on metal 3 at the lowest point of their line.

## Drawing

`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cp_ssc.tcl`
from the project's root writes `build/layout/cp_ssc.gds` (and the cells in `build/layout/mag/`) in
about 5 s.

- Every device is drawn by the kit's generator (`sky130::sky130_fd_pr__*_draw`) in a cell of its
  own, inside its own guard ring, which is its body tap; parallel devices (m) become the fingers of
  one device, cut into pieces where a row is full; fingers under 0.26 um of length stay single
  devices (the generator would interleave their gate contacts).
- Devices stand in rows of one well, rings bottom-aligned on a local-interconnect bar that ties
  them to vss or vdd. Above each row is its channel: one metal-1 track per net; each source/drain
  column and each gate goes to its track on a metal-2 stub. The CMOS logic (phase generator, trim-
  bit inverters, pump logic) and the steering switches are drawn as a PMOS row over the NMOS row
  of the same gates, the two sharing one channel (the PMOS stubs go down into it); the track order
  keeps crossing stubs apart.
- A net that spans rows, and every port, has a metal-3 line over the rows near the middle of its
  terminals, dropping to its tracks by via2 and via1. vc, vss, vdd and the two MIM nets x and dump
  run on metal 2 in the spine at the left; vc's line lies between two vss lines.
- The MIM capacitors sit over the rows: Cp (31.47 um square) over the fine DAC, the resistors and
  the reference; Cx over its own switches; CD (the dump buffer's 8 um MIM) over the buffer. Their
  bottom plates (metal 3) are vss, on a metal-3 bar to the spine; each top plate (metal 4) goes to
  its line on a metal-4 bar. Cp's bottom plate screens its vc plate from every wire below it.
- Pump: the UP and DN units (6 + 1 + 2) stand one finger each in the order 6 2 6 6 1 6 6 2 6
  (common centroid), source, enable and cascode rows in the same order, a dummy (every terminal on
  the rail) at each end of the source and enable rows.
- Sensing circuit: the binary PMOS mirror (fixed half, coarse bits, feeders, diode: 1.5/1 um
  fingers) is one array closed by dummies at both ends. It is not interleaved finger by finger:
  each bit is a multi-finger device of its own.
- Row order, bottom to top: fine DAC, trim inverters, resistors, reference and ratio mirror, the
  binary mirror, coarse switches, UP sources / enables / cascodes, phase generator, steering
  switches with Cx, DN cascodes / enables / sources, dump buffer, pump bias, pump logic.

## Checks and figures

Run 1: `signoff run signoff/cp_ssc.toml -j 2` (layout of commit d869ec1, bench of ce807ff): 48 minutes on two cores; verdict SIGNOFF FAIL (spec: no value at ss; faults: see below).

The run's netlist of cp_ssc was made without the wire-load estimates, as described under "What does
not work yet".

| item | result | run |
|---|---|---|
| drc (KLayout deck sky130A_mr.drc and Magic's full rules) | pass (no marker in either) | run 1 |
| lvs (Magic extraction, netgen) | pass, on a schematic netlist without the wire-load estimates (see below) | run 1 |
| pex (capacitance only) | pass (capacitance only) | run 1 |
| cell_area (stretch, max 1500 um2) | 22,420 um2 (63.5 x 353 um): missed | run 1 |
| cell_ref_spur, tt_27C_1v80 (max -32 dBc) | -67.5 dBc (k = 1), trim code 755: met | run 1 |
| cell_ref_spur, ss_125C_1v71 | no value: the trim search finds no code with current out of vc (+6.5 uA at code 512, +3.0 uA at code 0): not met | run 1 |
| cell_ref_spur, ff_m40C_1v89 | -67.0 dBc (k = 1), trim code 548, with the caveat below: met | run 1 |
| fault cp_ssc_phi2_open caught | the faulty copy fails at all three corners (current into vc positive at every code, no bracket), where the clean copy gives -67.5 dBc at tt and -67.0 dBc at ff; not counted while the row fails at ss without the fault too | run 1 |

Wiring capacitance from the extraction of this layout (`signoff extract signoff/cp_ssc.toml`,
capacitance only, typical corner's rules; 509 devices, 1,882 wiring capacitors, 2.37 pF of wiring
in all):

| net | wiring | of which |
|---|---|---|
| vc | 163 fF | 147 fF to vss (the vss lines beside it, Cp's bottom plate), 2.3 fF to vdd, 13.7 fF to all signal nets |
| x (Cx's top plate) | 14.0 fF | 5.7 fF to vss, 2.5 fF to vc (the share switch) |
| ps / ns (pump outputs) | 32 / 24 fF | |
| dump | 43 fF | 3.0 fF to vc (dump follows vc) |
| p1 / p1b / p2 (phase lines) | 16 / 23 / 21 fF | |
| ck4 / ck2 | 3.4 / 12 fF | |

Coupling into vc from the switching lines: p1 0.19 fF, p1b 0.22 fF, p2 0.45 fF, chgb 0.22 fF,
dmpb 0.03 fF, ck4 and ck2 none found; up 0.16, upb 0.06, dn 0.09, dnb 0.19 fF. A full 1.8 V edge
through 0.45 fF moves vc by 0.4 mV on Cp's 2 pF.

## Bench cpssc

`signoff sim signoff/cp_ssc.toml cpssc --corner NAME` (signoff supplies the models, the corner and
the extracted cell; the drivers' netlists come from `make netlists`). N = 32 (r1 r0 = 10). A 1.0 GHz
clock through 50 Ohm and two kit inverters clocks div4_tspc, whose ck4 (250 MHz) and ck2 feed the
cell; ref and fb rise together at 31.25 MHz through the same drivers into the real PFD, whose up,
upb, dn and dnb drive the pump (both pulse for the PFD's reset width, as at lock); the bias cell
feeds icp and issc. First a trim search with vc held at 0.85 V (mean current into vc over two
reference periods; codes 512, 384, then secant steps until zero current is bracketed, then steps
inside the bracket, at most 7 tries; no bracket, or one wider than 8 codes, fails the bench); then
vc released at the kept code, 2 reference periods to settle and 4 measured: the Fourier amplitude
of vc at k x 31.25 MHz, k = 1..8, after the straight-line drift is removed, each through
Kv = 400 MHz/V as a phase-modulation sideband, 20 log10(Kv A / (2 k fref)); `ref_spur_dbc` is the
worst.

Figures of run 1 (vc held at 0.85 V for the search; the released run's mean vc; the spur at each
harmonic k of 31.25 MHz; cost in minutes of one core, two runs side by side):

| corner | trim code | current left | vc mean | k = 1 | k = 2 | k = 4 | k = 8 (250 MHz) | worst | cost |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 755 | -1.6 nA (9.2 nA a code) | 0.849 V | -67.5 | -80.3 | -92.7 | -70.4 | -67.5 dBc | 12.6 min |
| ss_125C_1v71 | none | +3.0 uA at code 0 | - | - | - | - | - | no value | 6.0 min |
| ff_m40C_1v89 | 548 | +94.6 nA | 0.854 V | -67.0 | -78.7 | -91.4 | -70.3 | -67.0 dBc | 15.7 min |

At tt the k = 1 line is 66 uV of vc ripple and the k = 8 line (the sensing circuit's own 250 MHz)
375 uV; at ff 70 uV and 382 uV.

**ss: the sensing circuit does not work on the extracted cell.** The current into vc is positive at
every code (6.5 uA at 512, 5.8 uA at 384, 3.0 uA at 0): Cx is charged but not emptied, as with the
planted fault. At tt the same layout's phi2 opens (doc: the phase generator, below); at ss it does
not. **ff: the trim current is not monotonic near zero**: -200.6 nA at code 544, +94.6 nA at 548,
550, 557 and 565 alike (the fine bits change nothing there), -90.4 nA at 556 in an earlier run of
the same layout; the search keeps 548 and the released vc drifts by about 47 mV/us, which the
straight-line fit takes out. Not traced; the same phase-generator margin is the first suspect.

## What does not work yet, and what the other cells need

- **LVS needs the schematic without its wire loads.** cp.sch and ssc.sch carry estimated wire
  loads (cw_*), ideal capacitors that no layout can match. Marked `lvs_ignore=open` in those two
  schematics and netlisted with `set lvs_ignore 1`, they drop out of cp_ssc's netlist while the
  cells' own netlists keep them:
  `xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -n -s -q -x -o build/netlists --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' xschem/cp_ssc.sch`.
  The run above used a netlist made that way from copies of cp.sch and ssc.sch with the mark added;
  the committed cp.sch and ssc.sch do not have it yet.
- **The sensing circuit's trim sits high.** The drawn x node carries 14 fF of wiring where
  ssc.sch estimates 4 fF (cw_x), so V_eq at mid code falls from 0.83 V to about 0.6 V at tt and the
  search ends at code 755 of 1023 (run 1; 901 with an earlier layout whose x carried 19 fF). Cx
  (38.5 fF) made about 10 fF smaller for the drawn x node would bring the trim back to mid range;
  that is a change of ssc.sch.
- **The phase generator has too little timing margin against wiring: the row fails at ss.** With
  the first layout (phase lines of 25 to 60 fF) phi2 never opened on the extracted cell at tt. The
  schematic with half of that wiring lumped on its nets works at tt; with all of it phi2 is a runt
  and a second phi1 follows (the cp_ssc schematic netlist with the extracted wiring of each of
  its nets, halved or whole, as its cw_* values; 30 ns transients at tt only; not kept as benches).
  The drawn cell now has 10 to 27 fF on those nets (chgb 27, p1b 23, p2 21, c3 17 fF): phi2 opens at
  tt, not at ss (Cx never emptied, +3 to +6.5 uA into vc at every code), and at ff the trim current
  steps irregularly. Wider drivers in the phase chain (chgb, c2, c3, p1b/p1, p2b/p2) in ssc.sch, or
  a tighter hand placement of those 48 devices, would give the margin back; neither was done.
- **Area**: 22,420 um2 (63.5 x 353 um) against the stretch goal of 1500 um2 (Cp alone is
  1,000 um2): per-device guard rings and a channel per row (or row pair) cost most of it.
- Not done: interleaving of the binary mirror's bits finger by finger; a guard ring around Cx of
  its own; metal-1 fill and density (density rules are not run for this cell); resistance
  extraction (capacitance only).

## Failures met while drawing (cause and fix)

1. **Cells drawn twice.** Each run read back the .mag cells of the run before and drew over them.
   Fix: the script deletes `build/layout/mag` before it draws.
2. **Devices 0.265 um off their terminals.** `getcell` places a generator cell by its FIXED_BBOX,
   not by its drawn extent. Fix: cells are placed by their FIXED_BBOX corner.
3. **Resistor ends not found.** `select area locali` does not select the contact types, so the
   ends' boxes came out empty or wrong. Fix: the ends are taken from the generator's geometry
   (0.48 um inside the ring).
4. **Snake resistors 1.3 to 1.8 um long in extraction.** Magic counts the bends. Fix: legs
   shortened by 1.21 um + 0.13 um a bend; under 2.4 um one straight leg.
5. **Straight resistors: overlapping mcons (ct.1_b, ct.2).** The generator already contacts a
   straight leg's ends. Fix: only a metal-1 strap on those ends.
6. **Metal-3 minimum area (m3.6) at via2 stacks; MIM bottom plate to metal 3 (capm.2b, 1.2 um).**
   Fix: 0.5 um metal-3 pads; metal-3 lines keep 1.4 um from the plates.
7. **Overlapping guard rings (GAP -0.17 um): licon.2 at 404 places.** Fix: rings 0.27 um apart.
8. **The first extraction drove no pulse through the pump and never emptied Cx.** Every spine line
   ran the cell's full height (up, dn: 80 fF; ck4 to ck2: 37 fF side by side); the PFD's pulses
   were runts, and phi2 never opened. Fix: lines only as long as their nets, then metal-3 lines
   over the rows, then the CMOS row pairs; phase lines now 10 to 27 fF, up and dn 1 to 2 fF.
9. **Bench: "timestep too small" in the released transient** (trapezoidal integration on the
   extracted cell), and one trim try that read -12.9 uA between two codes that read 0 +- 10 nA.
   Fix: gear integration, and every transient must reach its end.

# ssc — signal sensing circuit

Schematic `xschem/ssc.sch`, symbol `xschem/ssc.sym`; benches `benches/blocks/ssc_tb.sp` (the block),
`benches/blocks/ssc_phases_tb.sp` (its phases on the divider's own clocks, row sensing_phases) and
`benches/blocks/ssc_fit_tb.sp` (V_eq and G for the model's fit). Transistor circuit, drawn
inside the pump-and-sensing cell (`layout/cp_ssc.tcl`); its phase generator was rebuilt for the
slow corner (review F1) and carries the drawn wire loads in the phases deck (G4).

Once every oscillator/4 period the cell charges Cx with Issc for two oscillator periods
(the half period where ck4 is high), shares Cx with Cp on vc (Φ1) and empties Cx (Φ2). A rising
frequency shortens the charge window, lowers Vx and pulls vc down: the inner negative-feedback loop
of `architecture.md` ("Loop equations"). Mean current into vc: i = f4·Cs·(Vx − vc).

## Ports (subcircuit order)

`ck4 ck2 vc issc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en set vdd vss`

| port | dir | meaning, level |
|---|---|---|
| ck4 | in | oscillator ÷4, CMOS 0/VDD, from div4_tspc. High = charge window (2 oscillator periods). Loads one inverter (0.6/1.4 µm): @@CIN4@@ fF drawn on a rising edge. |
| ck2 | in | oscillator ÷2 phase, CMOS, from div4_tspc. Within ck4 low: ck2 low = Φ1, ck2 high = Φ2. Loads an inverter and one NAND input: @@CIN2@@ fF on a rising edge. |
| vc | inout | control node (Cp). Touched only through the Φ1 transmission gate. |
| issc | inout | reference current input: the bias cell sources 2.84 µA **into** this pin (a degenerated diode-connected NMOS). Pin sits at 0.97 V (tt), 0.98 V (ss), 0.94 V (ff): the bias cell needs that compliance. |
| r0, r1 | in | ratio: r1r0 = 00 → N 24, 01 → 28, 10 → 32 (Issc = (6 + r0 + 2·r1) × 2.84 µA × (0.5 + trim)). 11 gives 36 units, not used. Static. |
| t9..t0 | in | 10-bit trim code, t9 MSB, active high. Issc = Inom·(0.5 + (code + dsm)/1024); code 512 = Inom. |
| dsm | in | delta-sigma bit, active high: adds one LSB (steered, never switched off, so it may toggle every reference period). |
| en | in | 1 = run. 0 = Φ1 held open (nothing reaches vc). |
| set | in | 1 = Φ1 held open (vcset parks vc). Run needs en = 1 and set = 0. |
| vdd, vss | supply | 1.8 V ± 5 %. |

The current source, Φ2 and the charge/dump steering keep running while en = 0 or set = 1 (only Φ1
is gated), so Cx is at its steady state the moment Φ1 is released. No reset input; besides Cx, which
Φ2 empties every period, the only state is the phase generator's latch, which ck4 clears every
period.

## Circuit

- **Reference and ratio**: 2.84 µA into a 4-unit NMOS diode (W/L 4/4 per unit, 0.3 V poly
  degeneration); 6 fixed units plus 1 (r0) and 2 (r1) switched units feed a 16-unit PMOS diode with
  Inom/4 = (6 + r0 + 2·r1) × 0.71 µA.
- **Trim mirror** (PMOS unit 1.5/1 µm = Inom/64, 0.1 V poly degeneration, res_xhigh_po 0.35 µm):
  a fixed half (32 units = Inom/2) and a 5-bit binary coarse DAC t9..t5 (Inom/32 × 2^k), each bit
  steered to the summing node m or to vss.
- **Fine DAC** t4..t0 and dsm, "fed by a 1/32 current": feeder A adds Inom/32 to m; feeder B
  (cascoded) feeds a 32-unit NMOS diode; sinks of 16, 8, 4, 2, 1 units (bits low) and 1 unit (dsm
  low) remove their share from m, or from vdd when the bit is high. Net fine current =
  (F + dsm)/1024 · Inom. The diode and the sinks are cascoded (gate at issc) so that both see the
  same Vds. Feeder B's resistor is 3 % long, so a fine LSB is ≈ 2 % smaller than 1/32 of a coarse
  step: every coarse carry steps up by ≈ 1.6 LSB instead of 1, which keeps the code monotonic
  against the few-percent systematic errors of the binary mirror at the corners.
- **Cascode** (lvt pfet 24/1, nf = 8) between m and s holds m at vdd − 0.31 V (tt), − 0.38 V (ss),
  − 0.25 V (ff); its gate comes from an lvt diode (0.42/1) under 0.3 V of poly fed by one NMOS
  unit, decoupled by a 210 fF MOS capacitor.
- **Steering pair**: charge gate and dump are the same lvt pfet (2/0.35); s rests at the dump's
  Vsg (≈ 0.8 V), which is what the charge gate needs when x = 0, so no charge is lost at the start of
  the window. Issc is never switched off.
- **Cx**: one cap_mim_m3_1, W = L = 4.24 µm: 2 fF/µm²·(W + 0.15)² = 38.5 fF at tt (44.9 fF ss,
  32.8 fF ff). With the switch and wire capacitance on x and s it gives V_eq = 0.83 V at mid code
  (tt, N = 32, on the divider's clocks; see Open points).
- **Φ1**: lvt transmission gate x–vc (n 2/0.15, p 4/0.35); **Φ2**: nfet 2/0.15 x–vss.
- **Phase generator** (rebuilt for F1; 48 standard-Vt devices at L = 0.15 µm). Per ck4 period of
  four oscillator periods T, with d the divider's delay from a ck2 falling edge to the ck4 edge it
  causes (124–190 ps at the ssc's pins, 1 GHz): ck4 is high for 2T (charge); in the low half, ck2 is
  low for T − d (Φ1's slot: 766 ps at ss), high for T (Φ2's slot), then low again for d before ck4
  rises.
  - chgb = !ck4 by one inverter (C1, 0.6/1.4 µm, the only gate on ck4) drives the charge gate, so
    the charge window is ck4's high time, 2/f; the 1.4/0.6 ratio gives equal edges (window
    1992–2008 ps at the three corners). c2, c3, c4 are ck4 delayed by 2, 3 and 4 stages.
  - Dump: dmpb = NAND(chgb, c3), on two stages after the charge gate turns off, off with it.
  - Φ1: p1b = NAND3(c3, !ck2, qb) drives the p gate, p1 = !p1b the n gate. Φ1 opens four stages
    after the charge gate closes (C2, C3 sized 2–3× for speed: the charge → Φ1 gap is 142 ps at ff,
    241 ps at ss) and closes two stages after ck2 rises.
  - Φ2: p2b = NAND3(ck2, chgb, p1x), p2 = !p2b, p1x = !p1: Φ2 opens only after Φ1's n gate has
    fallen (feedback, so the Φ1 → Φ2 gap holds whatever the skew) and closes two stages after ck2
    falls, which is d before ck4 rises and the charge gate opens: the Φ2 → charge gap is d plus one
    stage minus two (93 ps at ff, 161 ps at ss), set by the divider's causality, not by a delay line.
  - Latch (q = NOR(c4, qb), qb = NOR3(p2, q, okb)): Φ2 clears qb; c4 (ck4 high) sets it again. In
    the last d of the ck4-low half (ck2 fallen, ck4 not yet risen) the pins read (0, 0) like Φ1's
    slot; qb = 0 keeps Φ1 shut there by state, not by a delay race (the old generator used a copy of
    ck2 three inverters late, shorter than d at ff). c4, not c3, resets the latch, so qb returns
    only after c3 has shut Φ1 (three stages of margin). okb = NAND(en, !set) holds qb low: Φ1 open,
    while Φ2, charge and dump keep running.
  - Why the widths hold at ss: Φ1 opens four stages after chgb (the old generator needed five
    minimum inverters and a five-high NAND after ck4 fell, longer than the 766 ps slot at ss: a
    0.89 V runt). With the first sizes and the schematic's wire loads, Φ1 was 556 ps and Φ2
    518 ps wide above 90 % of VDD at ss (commit 340a043, table below).
  - The chain from ck2 to p2 (ck2b, both NAND3s, the p1, p1x and p2 inverters, the latch) is at
    twice its first sizes, because the drawn nets carry 8-28 fF against the 2-4 fF of the `cw_*`
    estimates. On the drawn loads Φ1 is 421 ps and Φ2 343 ps wide at ss, and the smallest gap is
    80 ps (Φ2 → charge at ff).
- **Wire loads**: 32 `cw_*` capacitors, 2 fF per gate fan-out on every internal net, 4 fF on x.

Devices carry their reason in the schematic text beside them: 147 devices and 32 wire loads.

## Budget against measurement

Corners: tt = tt_27C_1v80, ss = ss_125C_1v71, ff = ff_m40C_1v89 (build/kit headers). Schematic
netlist with its `cw_*` wire loads, no extraction. Every figure below was printed by the named deck,
run through `model/spicerun.py` (`SIGNOFF_CORNER=CORNER`), one ngspice thread.

### Phases on the drawn wiring (G4; `benches/blocks/ssc_phases_tb.sp`)

The phases deck carries the drawn capacitance of every phase-generator net as bench-level
capacitors on the cell's internal nodes. The values come from a Magic 8.3.629 extraction of the
cell that `layout/cp_ssc.tcl` draws (commit 340a043): the cell flattened, its nets labelled on
their channel tracks, `ext2spice cthresh 0`, every capacitor of a net to ground and to other nets
summed (run folder build/run/ssc2/ext). Each bench capacitor is that total less the schematic's
own `cw_*` on the net. The drawn totals are listed below, in fF.

| net | chgb | p1b | p2 | qb | dmpb | c3 | p1 | ck2 | q | ck2b | okb | p2b | c4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn, fF | 27.5 | 23.5 | 21.2 | 19.2 | 18.6 | 16.7 | 16.0 | 12.0 | 11.0 | 10.7 | 10.2 | 9.9 | 9.3 |
| `cw_*`, fF | 8 | 4 | 4 | 4 | 2 | 6 | 4 | — | 2 | 2 | 2 | 2 | 2 |

The smaller nets (p1x 7.9, setb 7.5, c2 5.4, ck4 3.4 fF) and the stack nodes (2.9-5.0 fF) are
loaded the same way. The switch nodes x (14.0 fF drawn against 4 fF) and s (11.2 against 2 fF)
are left at their `cw_*` values, since they move V_eq and not the phases.

The generator of commit 340a043 fails on the drawn wiring at every corner. The table gives the
deck's figures for it.

| figure (name in the deck's output) | budget | tt | ss | ff |
|---|---|---|---|---|
| Φ1 width, ps (`phi1_width_ps`) | ≥ 300 | 564 | 227 ¹ | 638 |
| Φ2 width, ps (`phi2_width_ps`) | ≥ 300 | 104 | 0 ² | 280 |
| the narrower, ps (`phi_width_ps`) | ≥ 300 | 104 | 0 | 280 |
| Φ2 gate peak, V (`phi2_high_v`) | full swing | 1.695 | 0.101 | 1.904 |
| gap charge → Φ1, ps (`gap_charge_phi1_ps`) | — | 328 | — | 252 |
| gap Φ1 → Φ2, ps (`gap_phi1_phi2_ps`) | — | 355 | — | 286 |
| gap Φ2 → charge, ps (`gap_phi2_charge_ps`) | — | 39 | — | 9 |
| smallest gap, ps (`phi_gap_ps`) | ≥ 60 | 39 | — ³ | 9 |

¹ A second Φ1 opens 0.57 ns into the charge window, while the charge gate is on.
² Φ2 never rises above 0.10 V, so the gaps cannot be measured and the deck stops after the widths.
³ No gap exists without a Φ2.

The chain from ck2 to p2 was then drawn at twice its width: the ck2b inverter, both NAND3s, the
p1, p1x and p2 inverters and the latch (q and qb). The same deck, with the same drawn loads, gives
the figures below for that generator.

| figure (name in the deck's output) | budget | tt | ss | ff |
|---|---|---|---|---|
| Φ1 width, ps (`phi1_width_ps`) | ≥ 300 | 546 | 421 | 628 |
| Φ2 width, ps (`phi2_width_ps`) | ≥ 300 | 467 | 343 | 563 |
| the narrower, ps (`phi_width_ps`) | ≥ 300 | 467 | 343 | 563 |
| Φ1 gate peak, V (`phi1_high_v`) | full swing | 1.829 | 1.736 | 1.919 |
| Φ2 gate peak, V (`phi2_high_v`) | full swing | 1.836 | 1.738 | 1.927 |
| Φ1 p gate below 10 %, ps (`phi1b_width_ps`) | — | 497 | 332 | 596 |
| gap charge → Φ1, ps (`gap_charge_phi1_ps`) | — | 301 | 391 | 234 |
| gap Φ1 → Φ2, ps (`gap_phi1_phi2_ps`) | — | 224 | 285 | 176 |
| gap Φ2 → charge, ps (`gap_phi2_charge_ps`) | — | 114 | 165 | 80 |
| smallest gap, ps (`phi_gap_ps`) | ≥ 60 | 114 | 165 | 80 |
| charge window, ps (`t_charge_ps`) | 2/f = 2000 | 1997 | 1969 | 2024 |
| divider's d at the pins, ps (`ck4_delay_ps`) | — | 113 | 139 | 94 |
| supply current, Issc included, µA (`idd_ssc_ua`) | — | 217 | 211 | 226 |
| ck4 pin charge / VDD, fF (`cin_ck4_ff`) | — | 5.8 | 5.8 | 5.9 |
| ck2 pin charge / VDD, fF (`cin_ck2_ff`) | — | 18.6 | 17.9 | 18.7 |

The supply current with the drawn loads was 179 µA at tt before the chain was widened, and 108 µA
on the schematic loads alone. The ck2 pin charge includes 12 fF of drawn wire in the cell.

With the wider chain, `benches/blocks/fit_ssc_tb.sp` at ss gives V_eq 0.363 / 0.709 / 1.000 V at
N = 32, codes 0 / 512 / 1023, against 0.366 / 0.716 / 1.006 V for commit 340a043 (the same deck
and machine), so V_eq is about 6 mV lower at every code and ratio, about 10 trim codes.
`benches/blocks/fit_dac_tb.sp` passes at tt (largest step 1.20 LSB off the mean) and ss
(2.27 LSB). At ff it stops on both netlists, the old generator's and the new one, with single codes
7-10 LSB off the mean (codes 238 and 395 respectively), which its fresh operating points do not clear.

### Switch charge on x (G6; `benches/blocks/ssc_qx_tb.sp`)

The deck runs the clocks, bias cell and load of the phases deck (N = 32, code 512, schematic
wire loads) and prints the charge each phase edge puts on Cx. Each figure is Cx of the corner times
the step of x between two quiet points (10 % into the next gate's swing). A first transient reads x
just before Φ1 opens, and a second one starts vc at that level, so Φ1 shares almost nothing.
Φ1's opening joins x to vc, so its figure adds the charge that entered Cp. Φ2's opening empties x,
so its figure is the charge still on Cx at the end of Φ2.

The charge gate's edges are read against the Issc ramp, extrapolated to the 50 % crossing of chgb
by a parabola through three points 0.25 ns apart. At the opening this step is mostly a late start
of the current, not charge: it was −1.73 / −3.01 / −1.03 fC at code 512 (tt / ss / ff). A third
transient at code 0, where Issc is half, splits it into a part that scales with Issc (the late
start, `t_charge_on_shift_ps`) and the gate's own charge (`qx_charge_on_fc`). At the closing edge
x stands at 0.4 V at code 0 against 0.8 V at code 512, so the split does not hold there, and that
figure is the step at code 512 with any late stop included. The results for commit 340a043 are
listed below.

| figure (name in the deck's output) | budget | tt | ss | ff |
|---|---|---|---|---|
| Cx of the corner, fF (`cx_ff`) | — | 38.54 | 44.86 | 32.84 |
| x before Φ1 opens, V (`x_before_phi1_v`) | — | 0.810 | 0.698 | 0.947 |
| Φ1 on, into x and Cp, fC (`qx_phi1_on_fc`) | ≤ 0.3 | 1.649 | 1.694 | 0.747 |
| Φ1 off, fC (`qx_phi1_off_fc`) | ≤ 0.3 | −1.200 | −1.110 | −1.223 |
| Φ2 on, left at its end, fC (`qx_phi2_on_fc`) | ≤ 0.3 | −0.185 | −0.184 | −0.179 |
| Φ2 off, fC (`qx_phi2_off_fc`) | ≤ 0.3 | −1.026 | −1.032 | −0.999 |
| charge gate on, fC (`qx_charge_on_fc`) | ≤ 0.3 | −0.526 | −0.706 | −0.321 |
| charge gate off, code 512, fC (`qx_charge_off_fc`) | ≤ 0.3 | −0.313 | −0.482 | 0.206 |
| largest magnitude, fC (`qx_max_fc`) | ≤ 0.3 | 1.649 | 1.694 | 1.223 |
| late start of the charge current, ps (`t_charge_on_shift_ps`) | — | 60 | 99 | 38 |
| Φ1 off, share left on Cp, fC (`qvc_phi1_off_fc`) | — | −0.156 | −0.313 | 0.783 |

The same deck on the wider chain (the adopted generator) gives the figures below, in fC. The
faster p2 edge adds about 0.1 fC to Φ2's closing.

| figure | tt | ss | ff |
|---|---|---|---|
| x before Φ1 opens, V | 0.804 | 0.693 | 0.942 |
| Φ1 on (`qx_phi1_on_fc`) | 1.695 | 1.742 | 0.777 |
| Φ1 off (`qx_phi1_off_fc`) | −1.196 | −1.095 | −1.205 |
| Φ2 on (`qx_phi2_on_fc`) | −0.209 | −0.204 | −0.205 |
| Φ2 off (`qx_phi2_off_fc`) | −1.125 | −1.132 | −1.101 |
| charge gate on (`qx_charge_on_fc`) | −0.582 | −0.743 | −0.360 |
| charge gate off (`qx_charge_off_fc`) | −0.430 | −0.612 | 0.108 |
| largest magnitude (`qx_max_fc`) | 1.695 | 1.742 | 1.205 |
| late start, ps (`t_charge_on_shift_ps`) | 65 | 107 | 39 |

Note that only the charge of Φ1's opening and the Cp share of its closing reach vc directly. The
steps of the charge gate and of Φ2's closing move x before it is shared, and Φ1's closing step on
x is emptied by Φ2.

### Phases on the divider's own clocks (F1; `benches/blocks/ssc_phases_tb.sp`)

1.0 GHz pulse → two kit inverters → div4_tspc → ck4, ck2 (div678 and div4_mon on ck4) → ssc; issc
from the bias cell, settled by the operating point; N = 32, code 512. Widths are the time a switch
gate spends above 90 % of VDD (p1b: below 10 %), the narrower of two ck4 periods; gaps are 50 %
crossings of the gate drives. The table below was run on the first generator sizes with the
schematic's `cw_*` wire loads only, before the deck carried the drawn loads (commit 340a043).

| figure (name in the deck's output) | budget | tt | ss | ff |
|---|---|---|---|---|
| Φ1 width, ps (`phi1_width_ps`) | ≥ 300 | 649 | 556 | 711 |
| Φ2 width, ps (`phi2_width_ps`) | ≥ 300 | 627 | 518 | 695 |
| row figure: the narrower, ps (`phi_width_ps`) | ≥ 300 (row sensing_phases) | 627 | 518 | 695 |
| Φ1 gate peak, V (`phi1_high_v`) | full swing (VDD 1.80 / 1.71 / 1.89) | 1.842 | 1.748 | 1.931 |
| Φ2 gate peak, V (`phi2_high_v`) | full swing | 1.858 | 1.764 | 1.949 |
| Φ1 p gate below 10 %, ps (`phi1b_width_ps`) | — | 622 | 492 | 700 |
| gap charge → Φ1, ps (`gap_charge_phi1_ps`) | ≥ 80 | 183 | 241 | 142 |
| gap Φ1 → Φ2, ps (`gap_phi1_phi2_ps`) | ≥ 80 | 163 | 211 | 129 |
| gap Φ2 → charge, ps (`gap_phi2_charge_ps`) | ≥ 80 | 121 | 161 | 93 |
| charge window, ps (`t_charge_ps`) | 2/f = 2000 | 1997 | 1992 | 2008 |
| divider's d at the pins, ps (`ck4_delay_ps`) | — | 151 | 190 | 124 |
| supply current, Issc included, µA (`idd_ssc_ua`) | — | 107.8 | 108.0 | 110.4 |
| ck4 pin charge / VDD, fF (`cin_ck4_ff`) | — | 2.5 | 2.5 | 2.5 |
| ck2 pin charge / VDD, fF (`cin_ck2_ff`) | — | 3.3 | 3.4 | 3.3 |

The same deck on the first-cut generator (commit 454e888's `xschem/ssc.sch`, netlist copied to
build/run/ssc/old_ssc.spice): Φ1 334 ps at tt; at ss a runt, peak 0.889 V, width 0 above 90 %
(Φ2 329 ps); supply current 143 µA at tt. That is F1 as the review found it in the loop.

### V_eq and G for the model's fit (`benches/blocks/ssc_fit_tb.sp`)

Clocked as above, all at 1.0 GHz (so Issc, not f, changes with the ratio); vc forced at ±0.1 V about
V_eq. G = f4·Csh is the sharing conductance with vc held (with Cp the loop sees f4·Cs). Run at tt
and ss; ff not run.

| N | code | V_eq tt, V | G tt, µS | V_eq ss, V | G ss, µS |
|---|---|---|---|---|---|
| 24 | 0 | 0.324 | 12.06 | 0.292 | 13.85 |
| 24 | 512 | 0.639 | 12.22 | 0.576 | 14.07 |
| 24 | 1023 | 0.917 | 13.77 | 0.835 | 15.11 |
| 28 | 0 | 0.378 | 12.09 | 0.340 | 13.86 |
| 28 | 512 | 0.738 | 12.51 | 0.666 | 14.34 |
| 28 | 1023 | 1.041 | 14.45 | 0.949 | 15.29 |
| 32 | 0 | 0.431 | 12.09 | 0.388 | 13.87 |
| 32 | 512 | 0.831 | 13.19 | 0.752 | 14.74 |
| 32 | 1023 | 1.159 | 13.66 | 1.047 | 14.89 |

`lsb_mv` (mean step of the 32 codes above 512, N = 32, 1 GHz): 0.698 mV at tt,
0.657 mV at ss. A straight line through the nine points per corner gives the model's
`ssc_cx` and `ssc_vx0` (V_eq = Issc·2/f/Cx + vx0) from codes 0 and 512; the upper half of the
trim is compressed (at N = 32 the step from 512 to 1023 is 18 % (tt) and 19 % (ss) smaller than
from 0 to 512) where the source nears its headroom, so a straight line through all nine points
misplaces the top codes.

### The block bench (`benches/blocks/ssc_tb.sp`, ck4 and ck2 from div4_tspc)

Ideal 2.84 µA into issc; clocks from div4_tspc driven through two kit inverters at each ratio's
frequency (750, 875, 1000 MHz). ss and ff are the deck as committed (commit 3c2c8cd; later commits change its comments only); tt is an
earlier version (commit f3a2a27: vc's start by `.ic`, no starting guesses; failure 12 below), whose
forced runs all landed in the right state (V_eq of codes 0, 512, 1023 in the same proportion at the
three ratios, the LSB as Issc gives it); it was not run again for lack of time.

| figure (name in the bench output) | budget | tt | ss | ff |
|---|---|---|---|---|
| Φ gap charge → Φ1, ps (`gap_charge_phi1_ps`, N = 32) | ≥ 80 | 183 | 241 | 141 |
| Φ gap Φ1 → Φ2, ps (`gap_phi1_phi2_ps`) | ≥ 80 | 163 | 211 | 129 |
| Φ gap Φ2 → charge, ps (`gap_phi2_charge_ps`) | ≥ 80 | 122 | 162 | 94 |
| charge window, ps (`t_charge_ps`, 2/f = 2000) | 2/f | 1998 | 1993 | 2008 |
| Φ1 width at 50 %, ps (`t_phi1_ps`) | — | 751 | 678 | 804 |
| Φ2 width at 50 %, ps (`t_phi2_ps`) | — | 715 | 632 | 766 |
| Issc at code 512, N = 24, µA (`issc_ua_n24_code512`) | 17.04 (N × 0.71) | 16.81 | 16.90 | 16.74 |
| Issc at code 512, N = 28, µA (`issc_ua_n28_code512`) | 19.88 (N × 0.71) | 19.60 | 19.70 | 19.51 |
| Issc at code 512, N = 32, µA (`issc_ua_n32_code512`) | 22.72 (N × 0.71) | 22.38 | 22.50 | 22.26 |
| V_eq mid code, N = 24 (750 MHz), V (`veq_n24_mid`) | 0.85 at tt | 0.839 | 0.740 | 0.957 |
| V_eq mid code, N = 28 (875 MHz), V (`veq_n28_mid`) | 0.85 at tt | 0.836 | 0.736 | 0.955 |
| V_eq mid code, N = 32 (1 GHz), V (`veq_n32_mid`) | 0.85 at tt | 0.832 | 0.733 | 0.951 |
| V_eq code 0, N = 24, V (`veq_n24_c0`) | ≈ 0.425 | 0.438 | 0.382 | 0.506 |
| … code 1023 (`veq_n24_c1023`) | ≈ 1.275 | 1.162 | 1.025 | 1.310 |
| V_eq code 0, N = 28, V (`veq_n28_c0`) | ≈ 0.425 | 0.435 | 0.379 | 0.504 |
| … code 1023 (`veq_n28_c1023`) | ≈ 1.275 | 1.160 | 1.023 | 1.308 |
| V_eq code 0, N = 32, V (`veq_n32_c0`) | ≈ 0.425 | 0.432 | 0.376 | 0.501 |
| … code 1023 (`veq_n32_c1023`) | ≈ 1.275 | 1.157 | 1.023 | 1.304 |
| V_eq step 512 → 513, mV (`lsb_mv_n32`) | ≤ 0.7 with ΔΣ | 0.689 | 0.630 | 0.807 |
| V_eq step of dsm at 512, mV (`lsb_dsm_mv_n32`) | ≤ 0.7 with ΔΣ | 0.676 | 0.630 | 0.806 |
| monotonic, all 1024 codes, N = 32 (`monotonic`) | 1 | 1 | 1 | 1 |
| DNL min, LSB (`dnl_min_lsb`) | > −1 | -0.23 | -0.02 | -0.57 |
| DNL max, LSB (`dnl_max_lsb`) | — | 1.20 | 2.28 | 1.05 |
| Issc noise floor at 1 MHz, pA/√Hz (`issc_noise_white_pa`) | — | 2.58 | 2.81 | 2.42 |
| Issc flicker corner, kHz (`issc_flicker_corner_khz`) | ≤ 50 | 33 | 25 | 43 |
| G, vc forced, N = 24, µS (`g_us_n24`) | f4·Csh | 9.80 | 11.60 | 8.11 |
| G, vc forced, N = 28, µS (`g_us_n28`) | f4·Csh | 11.44 | 13.35 | 9.46 |
| G, vc forced, N = 32, µS (`g_us_n32`) | f4·Csh | 13.06 | 14.88 | 10.81 |
| shared capacitance Csh = G/f4, N = 24, fF (`csh_ff_n24`) | — | 52.3 | 61.9 | 43.3 |
| shared capacitance Csh = G/f4, N = 28, fF (`csh_ff_n28`) | — | 52.3 | 61.1 | 43.3 |
| shared capacitance Csh = G/f4, N = 32, fF (`csh_ff_n32`) | — | 52.2 | 59.5 | 43.2 |
| Cx of the corner, fF (`cx_ff`) | ≈ 54 (arch.) | 38.5 | 44.9 | 32.8 |
| net current at V_eq − 0.1 V, N = 32, µA | G·0.1 V | 1.293 | 1.430 | 1.099 |
| net current at V_eq + 0.1 V, N = 32, µA | −G·0.1 V | -1.289 | -1.482 | -1.208 |
| V_eq on Cp from 0.6 V, N = 32, V (`veq_settle_n32_from0p6`) | = forced V_eq | 0.838 | 0.734 | 0.958 |
| V_eq on Cp from 1.1 V, N = 32, V (`veq_settle_n32_from1p1`) | = forced V_eq | 0.845 | 0.729 | 0.959 |
| G from the settling, from 0.6 V, µS (`g_us_settle_n32_from0p6`) | f4·Cs | 11.85 | 13.69 | 10.24 |
| G from the settling, from 1.1 V, µS (`g_us_settle_n32_from1p1`) | f4·Cs | 14.15 | 14.14 | 12.67 |
| vc drift in 40 ns, en = 0, mV (`dvc_mv_en0`) | 0 | 0.0015 | 0.0020 | 0.0003 |
| vc drift in 40 ns, set = 1, mV (`dvc_mv_set1`) | 0 | 0.0015 | 0.0020 | 0.0003 |
| Φ1 gate max while en = 0, V (`phi1_max_v_en0`) | 0 | 0.0012 | 0.0013 | 0.0011 |
| supply current, N = 32 mid, µA (`idd_ua_n32_mid`) | — | 108 | 106 | 110 |
| issc pin voltage, V (`issc_port_v`) | — | 0.969 | 0.983 | 0.942 |

## Bench

Four decks, each prints `name = number` and stops with a non-zero exit code when a measurement it
needs fails (a failed ngspice `meas` keeps its old value, so every one is preset to a value it
cannot take and checked).

- `benches/blocks/ssc_phases_tb.sp` — the phases on the divider's own clocks at 1.0 GHz (table
  above): Φ1/Φ2 widths above 90 % of VDD and peaks, the three gaps, the charge window, the
  divider's d at the pins, the supply current and the clock pins' input charge. A gate that never
  reaches 90 % prints width 0 (a runt), read from its measured peak. This is the figure of the row
  sensing_phases (model.phi_width_ps). The phase-generator nets carry their drawn capacitance,
  and `phi_gap_ps` is the smallest of the three gaps. Cost: 33-45 s per corner, one thread, on
  this shared machine; about 12 s of it is reading the kit models.
- `benches/blocks/ssc_qx_tb.sp` — the charge each phase edge puts on Cx (table above), three
  transients of 18 ns on the clocks, bias cell and load of ssc_phases_tb (N = 32, code 512). The
  first reads x just before Φ1 opens, and the second starts vc on Cp at that level, so Φ1 shares
  almost nothing and the steps it leaves are its own switch charge. Each figure is Cx times the
  step of x across one edge, read where no gate moves (10 % into the next gate's swing). The
  charge gate's edges are read against the Issc ramp extrapolated to chgb's 50 % crossing, and a
  third transient at code 0 splits the opening step into the gate's own charge and a late start
  (`t_charge_on_shift_ps`). Φ1's opening joins x to vc, so its figure adds the charge that entered
  Cp (by integral). Φ2's opening empties x, so its figure is the charge left on Cx at the end of
  Φ2. `qvc_phi1_off_fc` is the share of Φ1's closing that stays on Cp. Cost: 100-161 s per corner,
  one thread, same machine.
- `benches/blocks/ssc_fit_tb.sp` — V_eq and G at N = 24, 28, 32 and codes 0, 512, 1023, and
  `lsb_mv`, for the model's fit; a second pass centred on the first V_eq where the guess was more
  than 40 mV off. Cost: 76 s (tt) and 104 s (ss), one thread, same machine.
- `benches/blocks/ssc_tb.sp` — the block bench:
  1. DC, ck4 held high (the clock pins switched to static levels) and x held at 0.85 V: Issc per
     ratio at codes 0/512/1023, all 1024 codes at N = 32 (`monotonic`, `dnl_min_lsb`,
     `dnl_max_lsb`), and `.noise` of Issc at N = 32, code 512 (`issc_noise_white_pa` at 1 MHz,
     `issc_flicker_corner_khz` = where the density falls to √2 × the 1 MHz floor).
  2. vc forced by a source at each ratio's frequency, clocks from div4_tspc: vc = guess − 0.1 V up
     to the 4th ck4 rising edge, then + 0.1 V; the mean current into vc over ck4 periods 2–3 and
     6–7 (between ck4 rising edges) gives V_eq (zero crossing) and G; a second run at V_eq ± 0.1 V
     prints the net currents. Codes 512, 0, 1023 at each ratio; 513 and 512 + dsm at N = 32 for the
     LSB; the Φ gaps (50 % crossings of chgb, p1, p1b, p2), the Φ widths at 50 % and the supply
     current at N = 32. `csh_ff` = G/f4 is the capacitance that Φ1 shares.
  3. vc on Cp = 2 pF at N = 32 from 0.6 V and from 1.1 V, 120 ns: V_eq by Aitken extrapolation of
     vc sampled at whole ck4 periods, and G from the settling rate.
  4. en = 0, then set = 1: vc on Cp from 0.6 V for 40 ns must not move; Φ1's gate must stay low.

  Cost: tt 1396 s, ss 1109 s, ff 1480 s, one thread, same machine (the first cut on ideal clocks: 545, 622, 874 s on a less loaded machine). About a third is the 1024 operating points of the monotonicity sweep; most of the
  rest is 14 forced-vc transients of 8 ck4 periods at 20 ps steps and the two 120 ns settling runs.

## Failures met (cause → fix)

1. **Φ1 and Φ2 never opened at 1 GHz.** Delay inverters drawn at L = 0.5 µm with the 01v8 pfet
   (|Vt| ≈ 1 V) gave ≈ 175 ps per stage: ck4 → chg took 700 ps and the Φ windows closed before they
   opened. → Minimum-length inverters; Φ1 made from a NAND (n-stack) instead of a NOR with four
   slow pfets in series.
2. **Trim not monotonic at every coarse carry** (steps of −1 to −3 LSB). The fine NMOS sinks sat at
   Vds ≈ 1 V, their diode at 0.54 V; channel-length modulation made each fine LSB 7–10 % too large,
   so the fine full scale exceeded one coarse step. → Cascode the diode and the sinks with the same
   gate (issc), so both see the same Vds; fine weight error now < 1 %.
3. **Coarse compression, negative steps at high codes.** With m at vdd − 0.3 V the PMOS sources had
   0.15 V of Vsd, near triode, and m rose with Issc. → Source degeneration cut from 0.15 V to
   0.1 V and m set by the cascode bias so that the sources keep 0.2–0.3 V (vdd − 0.31 V at tt).
4. **Flicker corner 60–100 kHz** (budget 50 kHz): the ratio NMOS mirror dominated the `.noise`
   contributions. → NMOS degeneration 0.15 → 0.3 V and unit area 4 → 16 µm²; corner now ≈ 33 kHz.
5. **Cascode bias sink out of saturation** after step 4: the bias NMOS needs 0.3 V + Vdsat but the
   cascode gate sat at 0.2 V (standard pfet Vsg ≈ 1.1 V). → lvt cascode and lvt bias diode, gate at
   0.65–0.93 V.
6. **V_eq 0.77 V instead of 0.85 V** with Cx = 40 fF: 17–19 fF of switch, cascode-drain and wire
   capacitance on x and s. → Cx resized (and resized again after each change below).
7. **Transmission-gate dead zone.** With the 01v8 pfet (|Vt| ≈ 1 V) and the nfet body effect, the
   charge and Φ1 gates were nearly off for x ≈ 0.7–1.0 V (7.5 kΩ, 170 mV drop at 22 µA). → lvt
   devices.
8. **Trim range compressed at the top** (V_eq(1023) 1.10 V at tt, 0.98 V at ss). The charge
   transmission gate's channel charge grew with x, and s fell to 0 V in the dump and had to rise
   to the pfet's Vsg before x charged. → A single lvt pfet charge gate plus an identical lvt pfet
   dump (a current-steering pair), so s rests at the same Vsg in both states; range now 0.44–1.21 V
   at tt.
9. **Φ2 left 0.15–0.25 V on Cx at ss, 1 GHz** (400 ps Φ2, 0.6 µm switch), making V_eq depend on vc
   (ss V_eq 0.76 V at N = 24 but 0.94 V at N = 32). → Φ2 switch 2 µm; ss V_eq now equal at all
   ratios.
10. **Not monotonic at ff** (one step of −0.18 LSB at 767 → 768): at ff the sources keep only
    0.15 V of Vsd and the binary coarse weights drift by ≈ 1 %, more than the fine/coarse margin of
    one LSB. → Fine LSB made ≈ 2 % small (feeder B resistor +3 %), so each coarse carry has
    ≈ 0.6 LSB of margin; all three corners monotonic.
11. **Φ1 a runt at ss on the divider's own clocks (review F1)** (the loop at ss_125C_1v71, and
    `ssc_phases_tb.sp` on the first-cut generator: Φ1 peak 0.889 V, no time above 90 % of VDD;
    Φ1 334 ps at tt). Φ1's slot is the ck4-low/ck2-low quarter less the divider's d, 766 ps at ss
    and 1 GHz; the first-cut generator opened Φ1 only after five minimum standard-Vt inverters and a
    five-high NAND from the ck4 edge, so at 1.71 V and 125 °C the slot closed before p1 reached
    its rail. The block bench had hidden it with ideal, aligned clocks (d = 0, 50 ps edges). → The
    generator rebuilt (Circuit, above): the charge gate one inverter from ck4, Φ1 four stages after
    the charge gate closes with the delay stages sized up, Φ2 opened by Φ1's own falling gate and
    closed by ck2, the (0, 0) slot after Φ2 excluded by a latch instead of a delay race; the benches
    driven by div4_tspc. Φ1 556 ps and Φ2 518 ps above 90 % at ss, gaps ≥ 93 ps at ff; supply
    current 143 → 108 µA at tt.
12. **Bench: a first solution with a quarter of Issc** (`ssc_tb.sp` on divider clocks at ss: V_eq
    read 0.25 V at N = 24, mid code, in one run and 0.0004 V at N = 24, code 0, in another). The
    transient's first solution put the source node of the fixed half's degeneration resistor (sph,
    the kit's res_xhigh_po in RPH) at −6.5 kV: the kit's poly resistor model has voltage
    coefficients (voltco terms), and far from the answer the equations have a spurious solution with little current
    (m at 1.19 V instead of 1.29 V, the source at about 4 µA instead of 17 µA), which the run then
    kept. A plain operating point of the same circuit is right, even when started near the bad
    state. First taken for the deck's `.ic` on vc beside the forcing source; removing the `.ic` (vc
    now starts through a switch) did not cure it. → `.nodeset` of the PMOS mirror's degeneration
    nodes near VDD − 0.1 V, and every forced run checks sph and stops the deck if it is below 0.5 V.

## Open points for the level above and the model

- **Cx is 38.5 fF, not 54 fF, and G is ≈ 4 % below the architecture's value.** With
  Issc = N × 0.71 µA as specified, V_eq = 0.85 V needs Cx + parasitics ≈ 54 fF in total; the charge
  gate, dump, cascode drain and wire loads on x and s make up the rest. Φ1 shares Csh = 52 fF
  (tt, `csh_ff`), so f4·Cs = 9.5 / 11.1 / 12.7 µS at N = 24/28/32 against 9.9 / 11.6 / 13.2 µS in
  the architecture (its G divided by 1.21, the Kv term), hence ζ ≈ 4 % low. Raising Issc and Cx
  together (PMOS diode 16 → 15 units, Cx up to match) would close it if the model asks for it.
- **G with Cp depends a little on vc**: from the settling, 11.85 µS (vc 0.6 → 0.72 V) and 14.15 µS
  (vc 1.1 → 0.96 V) at N = 32, tt, around the forced-vc f4·Csh of 13.06 µS (f4·Cs ≈ 12.7 µS with Cp;
  the Φ1 gate resistance and the x-node capacitance vary with vc). The model should take G from
  `g_us_n*` (or the fit deck's `g_s_*`) at the lock point.
- **V_eq at mid code is 0.832 V at tt, not 0.85 V.** With the divider's own clocks the charge window is
  2/f within 0.5 % (1992–2008 ps), where the ideal-clock bench of the first cut had 2035 ps; that
  and the real edges lower V_eq by about 20 mV. Cx was left at 4.24 µm: resizing it to 4.17 µm would
  bring V_eq back to 0.85 V but raise the LSB by 2 % (over the 0.7 mV budget at tt). The corners move
  V_eq with the MIM capacitance (ss +16 %, ff −15 %): 0.733 V at ss, 0.951 V at ff, inside the ±0.35 V
  pre-trim budget of R2.
- **The trim range is not ±50 % at every corner** (budget_ssc_range). Forced-vc V_eq at codes 0 and
  1023, N = 32: tt 0.43–1.16 V; ss 0.38–1.02 V (N = 24: up to 1.02 V); ff 0.50–1.30 V. The top is
  the source's headroom at 1.71 V (s must sit a charge-gate Vsg above x, under m at VDD − 0.4 V).
  At ss the top is lower than the first cut's 1.06–1.11 V (ideal clocks); not traced: that bench's
  Φ2 at ss was 300 ps wide (now 632 ps at 50 %), which may have left charge on Cx at the top codes;
  a wider charge gate or a lower cascode drop would lift it, and is not a cheap change (it moves
  Csh, V_eq and the LSB). The band search's ±0.2 V around 0.85 V is covered at every corner.
- **LSB** (budget_ssc_lsb): one code (512 → 513) moves V_eq by 0.689 / 0.630 / 0.807 mV at
  tt / ss / ff (N = 32), dsm by 0.676 / 0.630 / 0.806 mV; the mean step over the 32 codes above mid is
  0.698 mV (tt) and 0.657 mV (ss) at 1 GHz (`ssc_fit_tb.sp`). A ±50 % range over 1024 codes is
  0.85 V / 1024 = 0.83 mV per code on average, so 0.7 mV per code and ±50 % cannot both hold with
  10 bits; the first-order ΔΣ on dsm interpolates between codes. A half-weight dsm sink would give
  0.36 mV static steps (the logic's ΔΣ would then count half steps); not changed here.
- **ss, 1 GHz**: with the rebuilt generator Φ1 is 556 ps above 90 % on the divider's clocks (the
  first cut: a runt) and G at N = 32, ss is 14.88 µS (Csh 59.5 fF, against 61.9 fF at 750 MHz).
- **Supply current 108 µA** at N = 32, 1 GHz, tt (≈ 0.19 mW, Issc's 22 µA included; the first-cut
  generator drew 143 µA in the same deck), most of it the phase generator switching at 250/500 MHz;
  the architecture gives 0.5 mW to PFD, CP, SSC, BBPD, bias and comparators together, so the
  budget_ssc_power miss is smaller, not gone.
- **Monotonicity is a schematic result.** The coarse MSB must match its lower bits to ≈ 0.1 % for
  silicon monotonicity; mismatch is not simulated here (MC switches off). The layout needs common
  centroid units; otherwise the trim logic must tolerate a few non-monotonic carries.
- **Flicker corner** is of Issc alone (ideal reference current); the bias cell's noise adds in the
  loop; the noise budget (model/noise.py) takes it with the bias cell's.
- Off-state leakage of the lvt Φ1 gate at 125 °C adds a small current into vc (not separated from
  the injection terms in these runs; it is inside the measured V_eq).

- **The drawing still has the first sizes.** `layout/cp_ssc.tcl` lists its devices with their
  widths, so the chain from ck2 to p2 must be widened there too before the cell's LVS matches the
  schematic again; its extraction may then differ a little from the loads above.
- **Switch charge is above 0.3 fC an edge** (G6, `ssc_qx_tb.sp` table). A trial on the doubled
  generator, not adopted, added a Φ2 dummy on x (nfet 0.7/0.15, gate p2 inverted once more, so it
  moves after Φ2 has shut), a Φ1 dummy on x (lvt nfet 1.2/0.15, gate p1x) and widened Φ1's p side
  to 8/0.35 µm. The same deck then gave the figures below, in fC.

  | edge | tt | ss | ff |
  |---|---|---|---|
  | Φ1 on | 0.12 | 0.06 | −0.82 |
  | Φ1 off | −0.04 | 0.10 | −0.26 |
  | Φ2 on | −0.19 | −0.19 | −0.19 |
  | Φ2 off | −0.02 | −0.06 | 0.01 |
  | charge gate on | −0.46 | −0.63 | −0.23 |
  | charge gate off | −0.56 | −0.67 | −0.22 |

  Φ1's opening is 1.69 fC at ss but 0.75 fC at ff without dummies, because the lvt n and p
  channels move apart over the corners, so one fixed dummy that cancels it at ss overshoots at ff. A dummy on x cannot bring both edges of
  the charge gate to zero either, because it draws at one edge what it returns at the other. Those
  two edges are set by the charge gate itself (lvt pfet 2/0.35), whose size holds the top of the
  trim range at ss.

## Not run

No mismatch (Monte Carlo switches off), the drawn capacitance in the phases deck only (the other
decks run the schematic's `cw_*` loads), no transient noise; the bias
cell's spread and noise are in the phases and fit decks only as its corner value (no noise); the
skew between ck4 and ck2 is the divider's own at each corner, not swept; the fit deck was not run at
ff; the flicker corner comes from `.noise` with ck4 held high (charging state), not from a
cyclostationary analysis. The phases were checked at 1.0 GHz only (the loop's highest output; at
750 and 875 MHz every slot is longer).

# vcmon: control-voltage monitor

## 1. Design

vcmon compares the loop's control voltage vc with two thresholds, 0.55 V and 1.15 V, at each
rising edge of the reference and holds the result for the period. Its outputs tell the logic that
vc is near an edge of the control window (0.45-1.25 V), so that it can report or relock. The cell is
an xschem schematic (`xschem/vcmon.sch`, symbol `xschem/vcmon.sym`) with estimated wire loads. It
has not been laid out or extracted.

The thresholds are taps of a `res_xhigh_po_0p35` divider of vdd (RA, RB and RC, 13:12:11, about
400 kΩ and 4.5 µA). Each tap is decoupled by an 8 × 8 µm MOS capacitor (0.49 pF on vth_hi and
0.43 pF on vth_lo at tt). The upper comparator is an n-input StrongARM and the lower one a p-input
StrongARM clocked by the inverted reference. Each decision is buffered by two equal inverters, so
the StrongARM sees the same load in either state, and is held in an SR latch (NOR for hi, NAND for
lo) until the next edge.

vc never reaches a clocked gate. It drives one input of an always-on differential preamplifier in
front of each StrongARM (an NMOS pair for hi, a PMOS pair for lo), and the matching tap drives the
other input. The preamplifiers are cascoded (gates on vdd and vss), have poly resistor loads of
about 300 kΩ, and take their tail currents from the taps themselves because the cell has no bias
pin. The gate charge of the preamplifier inputs does not follow the clock, and the latch's kick on
the preamplifier outputs decays within a few nanoseconds through the loads. The cascodes keep that
kick off the input drains and so off vc. The preamplifiers also give the latches inputs with ample
overdrive (about 1.6 V for the n latch and 0.2-0.27 V for the p latch).

Device count 68 MOS and 7 resistors (220 µm of 0.35 µm poly); sum of W x L 146 µm², 128 µm² of it
the two decoupling capacitors.

## 2. Ports

The subcircuit order is `vc ck hi lo vdd vss`, and `spice/pll_core.spice` instantiates it as
`xvcmon vc ref_in vc_hi vc_lo vdd vss vcmon`.

| port | dir | function |
|---|---|---|
| vc | inout | control voltage on Cp, gates of the two preamplifier inputs only (about 4.5 fF at 0.85 V) |
| ck | in | 31.25 MHz reference (ref_in), full swing, decisions on its rising edge |
| hi | out | 1 when vc was above 1.15 V at the last rising edge of ck |
| lo | out | 1 when vc was below 0.55 V at the last rising edge of ck |
| vdd, vss | supply | 1.8 V ± 5 % |

## 3. Operation

Near a threshold hi and lo change 0.3-1.5 ns after the rising edge of ck (2.0 ns for lo at
ss_m40C_1v71) and then hold for the whole period, so a flip-flop in the reference domain can take
them on the next edge. Their state after power-up is not defined until the first rising edge of ck,
and they keep their last value while ck is stopped. The divider and both preamplifiers draw current
at all times (10.5 µA at tt).

## 4. Results

All figures are of the schematic with its wire loads. "Before" is the cell of commit 24db053 and
"after" the cell of commit eee7aa5 (later commits changed only the schematic's texts). Both were run
with the benches of this note, one ngspice thread each, the tt deck as written and copies with the
ss_125C_1v71 and ff_m40C_1v89 kit headers, in `build/run/vcmon/before` and `build/run/vcmon/after`.

### 4.1 Kick on vc

`vcmon_kick_tb.sp` holds vc at 0.55, 0.85 and 1.15 V on Cp (`cp_mim`) and 20 fF of wire, fed
through 10 MΩ, with ck from a kit inverter pair. The step at an edge is the mean of vc 8-13 ns
after it less its mean 0.3-3 ns before it, taken at four rising and four falling edges from 0.2 µs.
The peak is the largest excursion from the level before the edge within 13 ns of it. The budget is
0.1 mV on kick_mv at every corner. The following table gives the worst magnitudes in mV.

| figure | before tt | before ss | before ff | after tt | after ss | after ff |
|---|---|---|---|---|---|---|
| kick_mv (worst step) | 0.695 | 0.601 | 0.806 | 0.0002 | 0.0004 | 0.0003 |
| kick_at_0v55_mv | 0.245 | 0.143 | 0.358 | < 0.0001 | < 0.0001 | < 0.0001 |
| kick_at_0v85_mv | 0.279 | 0.226 | 0.315 | 0.0002 | 0.0004 | 0.0003 |
| kick_at_1v15_mv | 0.695 | 0.601 | 0.806 | < 0.0001 | < 0.0001 | < 0.0001 |
| kick_peak_mv | 0.706 | 0.618 | 0.821 | 0.005 | 0.004 | 0.007 |
| kick_pass | 0 | 0 | 0 | 1 | 1 | 1 |

The earlier cell stepped vc at each rising edge and stepped it back at each falling edge (at
0.85 V and tt by −0.279 and +0.278 mV), because the StrongARM input gates on vc held a different
channel charge in reset and in evaluation.

### 4.2 Thresholds, delay and power

`vcmon_tb.sp` ramps vc from 0.4 to 1.3 V and back with 2.5 mV per ck period through both threshold
regions and reads each threshold where its output crosses vdd/2. The delay is from the ck pin's edge
to the output at the first decision past a threshold. The following table compares the two cells.

| figure | budget | before tt | before ss | before ff | after tt | after ss | after ff |
|---|---|---|---|---|---|---|---|
| hi threshold, rising / falling vc (V) | 1.15 ± 0.03 | 1.1545 / 1.1509 | **1.0967 / 1.0930** | **1.2123 / 1.2087** | 1.1545 / 1.1509 | **1.0966 / 1.0930** | **1.2123 / 1.2087** |
| lo threshold, rising / falling vc (V) | 0.55 ± 0.03 | 0.5521 / 0.5484 | 0.5246 / 0.5209 | 0.5795 / 0.5759 | 0.5496 / 0.5484 | 0.5221 / 0.5209 | 0.5795 / 0.5759 |
| chatter, hi and lo (mV) | | 0 | 0 | 0 | 0 | 0 | 0 |
| ck to hi rising (ps) | | 443 | 673 | 307 | 393 | 572 | 329 |
| ck to lo rising (ps) | | 1428 | 1597 | 1173 | 1102 | 1457 | 769 |
| power (µW) | | 13.3 | 11.5 | 15.9 | 18.9 | 16.0 | 23.8 |
| supply current (µA) | | 7.4 | 6.7 | 8.4 | 10.5 | 9.4 | 12.6 |
| vcmon_pass | | 1 | 0 | 0 | 1 | 0 | 0 |

The thresholds are unchanged within 2.5 mV. The hi threshold misses its ±30 mV at ss and ff in
both cells (section 6).

### 4.3 Preamplifiers

The following operating-point figures come from an ngspice DC sweep of vc over 0.45-1.3 V on the
present netlist with ck low (`build/run/vcmon/dc`). Gain is d(out+ − out−)/d(vc) where the outputs
cross.

| figure | tt | ss | ff |
|---|---|---|---|
| hi tail current (µA) | 1.39 | 0.84 | 2.35 |
| lo tail current (µA) | 1.40 | 1.48 | 1.47 |
| hi gain, output common mode (V) | 4.45, 1.59 | 2.60, 1.56 | 7.04, 1.59 |
| lo gain, output common mode (V) | 3.53, 0.23 | 3.38, 0.27 | 3.86, 0.20 |
| load resistance (kΩ) | 295 | 339 | 251-263 |

An operating point of vcmon alone at ff_m40C_1v89 without `rshunt` converges, mostly by dynamic
gmin stepping, with ck low and high and vc at 0.45, 0.79, 1.15 and 1.25 V through 10 MΩ, before and
after the change (`build/run/vcmon/op`). In those operating points the SR latches rest at
intermediate levels (lo at 1.12-1.24 V) until the first clock edge.

### 4.4 Crossings

Both benches were run once on the present cell at the four crossings of `tools/kit_header.sh`
(`build/run/vcmon/cross`). The following table gives their figures. The thresholds follow vdd as at
the three corners. The earlier cell, run at ss_m40C_1v71 with the same deck, gave 778 ps for hi and
4070 ps for lo.

| figure | ss_m40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclo | ff_m40C_1v89_rchi |
|---|---|---|---|---|
| kick_mv | 0.0001 | 0.001 | 0.0004 | 0.0004 |
| kick_peak_mv | 0.004 | 0.009 | 0.005 | 0.006 |
| hi threshold, rising / falling vc (V) | **1.0967 / 1.0930** | **1.0966 / 1.0931** | **1.0966 / 1.0930** | **1.2123 / 1.2087** |
| lo threshold, rising / falling vc (V) | 0.5246 / 0.5209 | 0.5221 / 0.5210 | 0.5221 / 0.5209 | 0.5795 / 0.5759 |
| ck to hi / lo rising (ps) | 668 / 2030 | 403 / 956 | 572 / 1367 | 302 / 868 |
| power (µW) | 13.9 | 21.8 | 18.1 | 21.2 |

## 5. Benches and their cost

Costs are CPU seconds of one core, measured with two runs side by side on the shared machine.

| bench | prints | before tt / ss / ff | after tt / ss / ff |
|---|---|---|---|
| `benches/blocks/vcmon_kick_tb.sp` | kick_mv, kick_at_*_mv, kick_peak_mv, kick_pass, kick_meas_ok | 6 / 6 / 6 s | 8 / 8 / 9 s |
| `benches/blocks/vcmon_tb.sp` | thresholds, chatter, delays, power, vcmon_pass, vcmon_meas_ok | 28 / 28 / 31 s | 41 / 41 / 43 s |
| `benches/blocks/vcmon_kick_check.sh` | PASS or FAILED | | 1.2 s (tt only) |

Each runs with `ngspice -b` from the project's root at tt, and `benches/blocks/misc_corners.sh
vcmon vcmon_kick` makes and runs the ss and ff copies (the runs above used the same header
substitution in their own folders). The kick bench ends with an error and prints no kick figure
when any measurement fails or an averaging window runs past the end of the transient.

`vcmon_kick_check.sh` tests the kick measurement itself. It replaces each vcmon by a capacitor from
its ck to its vc (0.5, 1 and 2 fF, then in the reverse order), which steps vc by a known
vdd · C / (Cp + 20 fF + C), and requires every printed step within 3 % of that and the worst on the
right copy. A third deck with no reference edge must fail and print no kick_mv. It passes at commit
fe4db93 (1.781 mV against 1.7807 mV expected, in `build/run/vcmon_kick_check`). The kick figures of
section 4.1 are unchanged on the bench of that commit (`build/run/vcmon/final`).

## 6. Open items

- The hi threshold is 1.093-1.097 V at ss and 1.209-1.212 V at ff against 1.15 V ± 30 mV, because
  the taps are fixed fractions of vdd and ±5 % of supply moves 1.15 V by ±57 mV. The lo threshold
  stays inside its ±30 mV with 0.5 mV to spare at ff (rising vc). A supply-independent reference
  would mend both. The miss is listed in signoff/pending as budget_vcmon_hi.
- Offset from device mismatch was not simulated.
- The loop benches (run A, run B, lock) were not run on the new cell. It puts about 4.5 fF of gate
  capacitance on vc and adds 12 MOS, 4 resistors and 3 µA at tt to the loop.
- doc/crossings.md still holds the earlier cell's vcmon rows, from its run of `benches/crossings.sh`.
  Section 4.4 has the present cell's figures at the same crossings.
- An operating point of the whole loop at ff without `rshunt` was not tried.

## 7. Failures

- Thresholds came out wrong and chattered with a 1-2 ns largest step, because the integrator stepped
  over the start of the StrongARM's regeneration. Both benches use 0.1 ns.
- A threshold check passed at ss and ff with the thresholds out of range, because ngspice read
  `$m-1.15` as a variable name. The check now writes `$m - 1.15`.
- Preamplifiers with MOS diode loads left vc stepping by 0.15 mV at tt (0.55 and 0.85 V). The side
  whose input device is off has no current in its diode, so its output floats, and the latch's kick
  on it (ahn reached 2.25 V) stayed until the next edge and reached vc through the input's
  gate-drain capacitance. A bleed current in both loads removed the step but slowed lo to 4.1 ns at
  tt, because the diodes set the p latch's inputs near 0.76 V.
- Resistor loads alone met the step budget but left a spike of 0.13-0.24 mV within a few
  nanoseconds of each edge. Cascodes on vdd and vss took it to 0.004-0.007 mV.
- The kit's nfet_01v8 and pfet_01v8 at W 0.42 µm and L 20 µm fail ngspice's BSIM4 parameter check at
  ss_125C_1v71 ("Pclm ... is not positive"), and so does pfet_01v8_lvt at W 0.55 µm, L 20 µm at
  ff_m40C_1v89. The cell uses no length above 10 µm.

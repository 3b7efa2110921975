# ssc — signal sensing circuit

Schematic `xschem/ssc.sch`, symbol `xschem/ssc.sym`, bench `benches/ssc_tb.sp`.
First-cut transistor circuit (schematic only, not drawn, not extracted).

Once every oscillator/4 period the cell charges Cx with Issc for two oscillator periods
(the half period where ck4 is high), shares Cx with Cp on vc (Φ1) and empties Cx (Φ2). A rising
frequency shortens the charge window, lowers Vx and pulls vc down: the inner negative-feedback loop
of `architecture.md` ("Loop equations"). Mean current into vc: i = f4·Cs·(Vx − vc).

## Ports (subcircuit order)

`ck4 ck2 vc issc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en set vdd vss`

| port | dir | meaning, level |
|---|---|---|
| ck4 | in | oscillator ÷4, CMOS 0/VDD. High = charge window (2 oscillator periods). Loads 3 gate inputs. |
| ck2 | in | oscillator ÷2 phase, CMOS. Within ck4 low: ck2 low = Φ1, ck2 high = Φ2. Loads 1 inverter. |
| vc | inout | control node (Cp). Touched only through the Φ1 transmission gate. |
| issc | inout | reference current input: the bias cell sources 2.84 µA **into** this pin (a degenerated diode-connected NMOS). Pin sits at 0.97 V (tt), 0.98 V (ss), 0.94 V (ff): the bias cell needs that compliance. |
| r0, r1 | in | ratio: r1r0 = 00 → N 24, 01 → 28, 10 → 32 (Issc = (6 + r0 + 2·r1) × 2.84 µA × (0.5 + trim)). 11 gives 36 units, not used. Static. |
| t9..t0 | in | 10-bit trim code, t9 MSB, active high. Issc = Inom·(0.5 + (code + dsm)/1024); code 512 = Inom. |
| dsm | in | delta-sigma bit, active high: adds one LSB (steered, never switched off, so it may toggle every reference period). |
| en | in | 1 = run. 0 = Φ1 held open (nothing reaches vc). |
| set | in | 1 = Φ1 held open (vcset parks vc). Run needs en = 1 and set = 0. |
| vdd, vss | supply | 1.8 V ± 5 %. |

The current source, Φ2 and the charge/dump steering keep running while en = 0 or set = 1 (only Φ1
is gated), so Cx is at its steady state the moment Φ1 is released. No reset input; there is no state
besides Cx, which Φ2 empties every period.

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
  same Vds.
- **Cascode** (lvt pfet 16/0.35) between m and s holds m at about vdd − 0.35 V; its bias is an lvt
  diode with 0.15 V of poly, decoupled by a 200 fF MOS capacitor.
- **Steering pair**: charge gate and dump are the same lvt pfet (2/0.35); s rests at the dump's
  Vsg (≈ 0.8 V), which is what the charge gate needs when x = 0, so no charge is lost at the start of
  the window. Issc is never switched off.
- **Cx**: one cap_mim_m3_1, W = L = 4.24 µm: 2 fF/µm²·(W + 0.15)² = 38.5 fF at tt (44.9 fF ss,
  32.8 fF ff). With the switch and wire capacitance on x and s it gives V_eq = 0.85 V at mid code.
- **Φ1**: lvt transmission gate x–vc (n 2/0.15, p 4/0.35); **Φ2**: nfet 2/0.15 x–vss.
- **Phase generator** (standard-Vt minimum inverters; the pfet |Vt| ≈ 1 V makes them slow enough):
  chg = ck4 delayed by 4 inverters on both edges (so the charge window stays 2/f);
  Φ1 = NAND(!ck4, !chg one inverter late, !ck2 one inverter late, en·!set);
  Φ2 = NOR(ck4, chg two inverters late, !ck2 five inverters late). Φ2 ends on the raw ck4 edge,
  Φ1 ends on ck2 delayed by one inverter, so a ck2/ck4 skew up to one inverter delay cannot open Φ1
  and Φ2 together.
- **Wire loads**: 35 `cw_*` capacitors, 2 fF per gate fan-out on every internal net, 4 fF on x.

Devices carry their reason in the schematic text beside them. 149 devices.

## Budget against measurement

All figures from `benches/ssc_tb.sp`; tt is `ngspice -b benches/ssc_tb.sp`
(`build/kit/tt_27C_1v80.spice`), ss and ff are the same deck with `build/kit/ss_125C_1v71.spice`
or `build/kit/ff_m40C_1v89.spice` included (copies in `build/run/ssc/`). Ideal clocks (50 ps edges),
ideal 2.84 µA into issc, so the bias cell's own spread and noise are not in these numbers.

FIGURES_TABLE

## Bench

`benches/ssc_tb.sp` (one deck, its control block runs every case; prints `name = number`):

1. DC, ck4 held high and x held at 0.85 V by the bench: Issc per ratio at codes 0/512/1023, all
   1024 codes at N = 32 (`monotonic`, `dnl_min_lsb`, `dnl_max_lsb`), and `.noise` of Issc at
   N = 32, code 512 (`issc_noise_white_pa` at 1 MHz, `issc_flicker_corner_khz` = where the density
   falls to √2 × the 1 MHz floor).
2. vc forced by a source: vc = guess − 0.1 V for 4 ck4 periods, then + 0.1 V for 4; the mean current
   into vc over whole periods gives V_eq (zero crossing) and G; a second run at V_eq ± 0.1 V prints
   the net currents. Codes 512, 0, 1023 at each ratio; 513 and 512 + dsm at N = 32 for the LSB; the
   Φ gaps (50 % crossings of the switch gate drives chgb, p1, p1b, p2) and the supply current at
   N = 32. `csh_ff` = G/f4 is the capacitance that Φ1 shares (Cx plus the x-node switch and wire
   capacitance); with Cp the loop sees f4·Cs, Cs = Csh·Cp/(Csh + Cp).
3. vc on Cp = 2 pF at N = 32 from 0.6 V and from 1.1 V, 120 ns: V_eq by Aitken extrapolation of vc
   sampled at whole ck4 periods, and G from the settling rate (selectors 1, 2 in the loop also run
   N = 24 and 28 from 0.6 V).
4. en = 0, then set = 1: vc on Cp from 0.6 V for 40 ns must not move; Φ1's gate drive must stay low.

A failed `meas` leaves its vector undefined (each run has its own plot), so a failed figure prints
as `name = ` with no number, never as an old value.

COST_LINE

## Failures met in this first cut (cause → fix)

1. **Φ1 and Φ2 never opened at 1 GHz.** Delay inverters drawn at L = 0.5 µm with the 01v8 pfet
   (|Vt| ≈ 1 V) gave ≈ 175 ps per stage: ck4 → chg took 700 ps and the Φ windows closed before they
   opened. → Minimum-length inverters; Φ1 made from a NAND4 (n-stack) instead of a NOR4 with four
   slow pfets in series.
2. **Trim not monotonic at every coarse carry** (steps of −1 to −3 LSB). The fine NMOS sinks sat at
   Vds ≈ 1 V, their diode at 0.54 V; channel-length modulation made each fine LSB 7–10 % too large,
   so the fine full scale exceeded one coarse step. → Cascode the diode and the sinks with the same
   gate (issc), so both see the same Vds; fine weight error now < 1 %.
3. **Coarse compression, negative steps at high codes.** With m at vdd − 0.3 V the PMOS sources had
   0.15 V of Vsd, near triode, and m rose with Issc. → m moved to ≈ vdd − 0.35 V by the cascode
   bias, source degeneration cut from 0.15 V to 0.1 V.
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

## Open points for the integrator and the model

- **G is below the architecture's value.** With Issc = N × 0.71 µA as specified, V_eq = 0.85 V
  needs Cx + parasitics ≈ 54 fF, of which ≈ 10 fF (cascode drain, steering pair, wire) sits on s and
  is not shared in Φ1. Shared capacitance is 52 fF at tt, so f4·Cs ≈ 9.5 / 11.1 / 12.7 µS at
  N = 24/28/32 against 9.9 / 11.6 / 13.2 µS assumed (×1.21 for the Kv term gives G). About 4 % low:
  ζ about 4 % low. Raising Issc and Cx together (PMOS diode 16 → 14 units, Cx ≈ 46 fF) would restore it.
- **Corners move V_eq at mid code** with the MIM capacitance (ss +16 %, ff −15 %): 0.75 V at ss,
  0.97 V at ff (N = 32), inside the ±0.35 V pre-trim budget of R2.
- **Top of the trim range at ss** is 1.06–1.10 V (compression of the source near the headroom
  limit at 1.71 V): a lock point up to ≈ 1.05 V is reachable at ss, not 1.2 V.
- **Supply current ≈ 140 µA** at N = 32 (≈ 0.25 mW), most of it the phase generator switching at
  250/500 MHz; the architecture gives 0.5 mW to PFD, CP, SSC, BBPD, bias and comparators together.
- **Monotonicity is a schematic result.** The coarse MSB must match its lower bits to ≈ 0.1 % for
  silicon monotonicity; mismatch is not simulated here (MC switches off). The layout needs common
  centroid units; otherwise the trim logic must tolerate a few non-monotonic carries.
- **Flicker corner** is of Issc alone (ideal reference current); the bias cell's noise adds in the
  loop. It is verified later in the noise budget.
- Off-state leakage of the lvt Φ1 gate at 125 °C adds a small current into vc (not separated from
  the injection terms in these runs; it is inside the measured V_eq).

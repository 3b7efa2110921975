# ssc — signal sensing circuit

Schematic `xschem/ssc.sch`, symbol `xschem/ssc.sym`, bench `benches/blocks/ssc_tb.sp`.
First-cut transistor circuit (schematic only, not drawn, not extracted).

Once every oscillator/4 period the cell charges Cx with Issc for two oscillator periods
(the half period where ck4 is high), shares Cx with Cp on vc (Φ1) and empties Cx (Φ2). A rising
frequency shortens the charge window, lowers Vx and pulls vc down: the inner negative-feedback loop
of `architecture.md` ("Loop equations"). Mean current into vc: i = f4·Cs·(Vx − vc).

## Ports (subcircuit order)

`ck4 ck2 vc issc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en set vdd vss`

| port | dir | meaning, level |
|---|---|---|
| ck4 | in | oscillator ÷4, CMOS 0/VDD. High = charge window (2 oscillator periods). Loads an inverter and one NOR input. |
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
  32.8 fF ff). With the switch and wire capacitance on x and s it gives V_eq = 0.85 V at mid code.
- **Φ1**: lvt transmission gate x–vc (n 2/0.15, p 4/0.35); **Φ2**: nfet 2/0.15 x–vss.
- **Phase generator** (standard-Vt minimum inverters; the pfet |Vt| ≈ 1 V makes them slow enough):
  chg = ck4 delayed by 4 inverters on both edges, so the charge window stays 2/f (the charge gate is
  driven by chgb); Φ1b = NAND(!ck4, !chg one inverter late, !ck2 one and three inverters late,
  en·!set), Φ1 its inverse; Φ2 = NOR(ck4, chg two inverters late, !ck2 five inverters late); the late chg keeps Φ2
  shut at the ck4-fall edge, where ck2 falls too.
  Φ2 ends on the raw ck4 edge, Φ1 ends one inverter after ck2 rises, and the three-inverter copy
  of !ck2 keeps Φ1 shut at the ck4-rise/ck2-fall edge even if ck2 falls up to about two inverter
  delays before ck4 rises (a divider skew), so Φ1 and Φ2 cannot overlap there (by construction;
  the bench drives ideal, aligned clocks and does not sweep the skew). The dump turns on
  (dmpb = NAND(chgb, !chg one inverter late)) one inverter delay after the charge gate turns off.
- **Wire loads**: 35 `cw_*` capacitors, 2 fF per gate fan-out on every internal net, 4 fF on x.

Devices carry their reason in the schematic text beside them: 151 devices and 35 wire loads.

## Budget against measurement

All figures from `benches/blocks/ssc_tb.sp`; tt is `ngspice -b benches/blocks/ssc_tb.sp`
(`build/kit/tt_27C_1v80.spice`), ss and ff are the same deck with `build/kit/ss_125C_1v71.spice`
or `build/kit/ff_m40C_1v89.spice` included (copies in `build/run/ssc/`). Ideal clocks (50 ps edges),
ideal 2.84 µA into issc, so the bias cell's own spread and noise are not in these numbers.

| figure (name in the bench output) | budget | tt | ss | ff |
|---|---|---|---|---|
| Φ gap charge → Φ1, ps (`gap_charge_phi1_ps`, N = 32) | ≥ 80 | 363 | 456 | 297 |
| Φ gap Φ1 → Φ2, ps (`gap_phi1_phi2_ps`) | ≥ 80 | 239 | 358 | 168 |
| Φ gap Φ2 → charge, ps (`gap_phi2_charge_ps`) | ≥ 80 | 229 | 311 | 178 |
| charge window, ps (`t_charge_ps`, 2/f = 2000) | 2/f | 2035 | 2023 | 2040 |
| Φ1 width, ps (`t_phi1_ps`) | — | 583 | 471 | 662 |
| Φ2 width, ps (`t_phi2_ps`) | — | 490 | 300 | 612 |
| Issc at code 512, N = 24, µA (`issc_ua_n24_code512`) | 17.04 (N × 0.71) | 16.81 | 16.90 | 16.74 |
| Issc at code 512, N = 28, µA (`issc_ua_n28_code512`) | 19.88 (N × 0.71) | 19.60 | 19.70 | 19.51 |
| Issc at code 512, N = 32, µA (`issc_ua_n32_code512`) | 22.72 (N × 0.71) | 22.38 | 22.50 | 22.26 |
| V_eq mid code, N = 24, V (`veq_n24_mid`) | 0.85 at tt | 0.854 | 0.753 | 0.972 |
| V_eq mid code, N = 28, V (`veq_n28_mid`) | 0.85 at tt | 0.854 | 0.754 | 0.972 |
| V_eq mid code, N = 32, V (`veq_n32_mid`) | 0.85 at tt | 0.855 | 0.762 | 0.973 |
| V_eq code 0, N = 24, V (`veq_n24_c0`) | ≈ 0.425 | 0.445 | 0.386 | 0.513 |
| … code 1023 (`veq_n24_c1023`) | ≈ 1.275 | 1.193 | 1.064 | 1.337 |
| V_eq code 0, N = 28, V (`veq_n28_c0`) | ≈ 0.425 | 0.443 | 0.384 | 0.511 |
| … code 1023 (`veq_n28_c1023`) | ≈ 1.275 | 1.201 | 1.083 | 1.342 |
| V_eq code 0, N = 32, V (`veq_n32_c0`) | ≈ 0.425 | 0.441 | 0.383 | 0.510 |
| … code 1023 (`veq_n32_c1023`) | ≈ 1.275 | 1.209 | 1.110 | 1.345 |
| V_eq step 512 → 513, mV (`lsb_mv_n32`) | ≈ 0.8 per code | 0.731 | 0.727 | 0.819 |
| V_eq step of dsm at 512, mV (`lsb_dsm_mv_n32`) | ≤ 0.7 with ΔΣ | 0.724 | 0.729 | 0.831 |
| monotonic, all 1024 codes, N = 32 (`monotonic`) | 1 | 1 | 1 | 1 |
| DNL min, LSB (`dnl_min_lsb`) | > −1 | -0.23 | -0.02 | -0.57 |
| DNL max, LSB (`dnl_max_lsb`) | — | 1.20 | 2.28 | 1.05 |
| Issc noise floor at 1 MHz, pA/√Hz (`issc_noise_white_pa`) | — | 2.58 | 2.81 | 2.42 |
| Issc flicker corner, kHz (`issc_flicker_corner_khz`) | ≤ 50 | 33 | 25 | 43 |
| G, vc forced, N = 24, µS (`g_us_n24`) | f4·Csh | 9.73 | 11.43 | 8.05 |
| G, vc forced, N = 28, µS (`g_us_n28`) | f4·Csh | 11.37 | 12.64 | 9.42 |
| G, vc forced, N = 32, µS (`g_us_n32`) | f4·Csh | 13.01 | 12.63 | 10.81 |
| shared capacitance Csh = G/f4, N = 24, fF (`csh_ff_n24`) | — | 51.9 | 61.0 | 43.0 |
| shared capacitance Csh = G/f4, N = 28, fF (`csh_ff_n28`) | — | 52.0 | 57.8 | 43.1 |
| shared capacitance Csh = G/f4, N = 32, fF (`csh_ff_n32`) | — | 52.0 | 50.5 | 43.2 |
| Cx of the corner, fF (`cx_ff`) | ≈ 54 (arch.) | 38.5 | 44.9 | 32.8 |
| net current at V_eq − 0.1 V, N = 24, µA | G·0.1 V | 0.975 | 1.065 | 0.822 |
| net current at V_eq + 0.1 V, N = 24, µA | −G·0.1 V | -0.975 | -1.145 | -0.923 |
| net current at V_eq − 0.1 V, N = 28, µA | G·0.1 V | 1.140 | 1.230 | 0.967 |
| net current at V_eq + 0.1 V, N = 28, µA | −G·0.1 V | -1.141 | -1.311 | -1.076 |
| net current at V_eq − 0.1 V, N = 32, µA | G·0.1 V | 1.305 | 1.351 | 1.119 |
| net current at V_eq + 0.1 V, N = 32, µA | −G·0.1 V | -1.304 | -1.389 | -1.229 |
| V_eq on Cp from 0.6 V, N = 32, V (`veq_settle_n32_from0p6`) | = forced V_eq | 0.859 | 0.755 | 0.977 |
| V_eq on Cp from 1.1 V, N = 32, V (`veq_settle_n32_from1p1`) | = forced V_eq | 0.861 | 0.697 | 0.978 |
| G from the settling, from 0.6 V, µS (`g_us_settle_n32_from0p6`) | f4·Cs | 11.83 | 13.44 | 10.25 |
| G from the settling, from 1.1 V, µS (`g_us_settle_n32_from1p1`) | f4·Cs | 13.50 | 9.27 | 12.64 |
| vc drift in 40 ns, en = 0, mV (`dvc_mv_en0`) | 0 | 0.0021 | 0.0045 | 0.0009 |
| vc drift in 40 ns, set = 1, mV (`dvc_mv_set1`) | 0 | 0.0021 | 0.0045 | 0.0008 |
| Φ1 gate max while en = 0, V (`phi1_max_v_en0`) | 0 | 0.0007 | 0.0009 | 0.0005 |
| supply current, N = 32 mid, µA (`idd_ua_n32_mid`) | — | 146 | 142 | 150 |
| issc pin voltage, V (`issc_port_v`) | — | 0.969 | 0.983 | 0.942 |

Issc per ratio comes out 1.0–2.0 % under N × 0.71 µA (channel-length modulation between the PMOS
diode at Vsd ≈ 1 V and the outputs at ≈ 0.2–0.3 V); Cx was sized on the measured V_eq, so this is
absorbed. The V_eq spread over the three ratios at mid code is ≤ 1 mV at tt and ff and 9 mV at ss,
where the 471 ps Φ1 at 1 GHz no longer settles the sharing completely (Csh 50.5 fF at N = 32
against 61.0 fF at N = 24). The settling runs on Cp agree with the forced-vc V_eq within 5 mV from
0.6 V at every corner and from 1.1 V at tt and ff; from 1.1 V at ss the 120 ns run is too short for
the extrapolation (G falls with vc there) and lands 65 mV low, so that figure is not a V_eq.

## Bench

`benches/blocks/ssc_tb.sp` (one deck, its control block runs every case; prints `name = number`):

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

Cost (one ngspice thread, this machine, shared): tt 545 s, ss 622 s, ff 874 s. About a third is the
1024 operating points of the monotonicity sweep (at ff each needs gmin stepping); most of the rest
is 14 forced-vc transients of 8 ck4 periods at 20 ps steps and the two 120 ns settling runs.

## Failures met in this first cut (cause → fix)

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

## Open points for the integrator and the model

- **Cx is 38.5 fF, not 54 fF, and G is ≈ 4 % below the architecture's value.** With
  Issc = N × 0.71 µA as specified, V_eq = 0.85 V needs Cx + parasitics ≈ 54 fF in total; the charge
  gate, dump, cascode drain and wire loads on x and s make up the rest. Φ1 shares Csh = 52 fF
  (tt, `csh_ff`), so f4·Cs = 9.5 / 11.1 / 12.7 µS at N = 24/28/32 against 9.9 / 11.6 / 13.2 µS in
  the architecture (its G divided by 1.21, the Kv term), hence ζ ≈ 4 % low. Raising Issc and Cx
  together (PMOS diode 16 → 15 units, Cx up to match) would close it if the model asks for it.
- **G with Cp depends a little on vc**: from the settling, 11.8 µS (vc 0.6 → 0.74 V) and 13.5 µS
  (vc 1.1 → 0.97 V) at N = 32, tt, around the forced-vc f4·Cs of 12.7 µS (the Φ1 gate resistance and
  the x-node capacitance vary with vc). The model should take G from `g_us_n*` at the lock point.
- **Corners move V_eq at mid code** with the MIM capacitance (ss +16 %, ff −15 %): 0.75 V at ss,
  0.97 V at ff, inside the ±0.35 V pre-trim budget of R2.
- **The trim range is not ±50 % at every corner.** tt: 0.44–1.21 V; ss: 0.38–1.06 V (N = 24) to
  1.11 V (N = 32), the source compressing near its headroom at 1.71 V; ff: 0.51–1.34 V. A lock point
  up to ≈ 1.05 V is reachable at ss, not 1.2 V; the band search's ±0.2 V around 0.85 V is covered
  at every corner and ratio.
- **LSB**: one code moves V_eq by 0.73 mV at tt and ss and 0.82 mV at ff (N = 32; it scales with
  1/Cx); dsm moves it by the same step (0.72 / 0.73 / 0.83 mV), so a first-order ΔΣ on dsm
  interpolates between codes and the time-averaged resolution is a fraction of one step. Per code
  the 0.7 mV budget is missed by 0.03 mV at tt and ss and by 0.12 mV at ff; the architecture
  expected about 0.8 mV per code.
- **ss, 1 GHz**: Φ1 is 471 ps wide and the sharing is not complete (Csh 50.5 fF against 61 fF at
  750 MHz), so G at N = 32, ss is 12.6 µS instead of ≈ 15 µS; the lvt Φ1 gate could be widened or
  the Φ1 start advanced if the model needs it.
- **Supply current ≈ 146 µA** at N = 32, tt (≈ 0.26 mW), most of it the phase generator switching at
  250/500 MHz; the architecture gives 0.5 mW to PFD, CP, SSC, BBPD, bias and comparators together.
- **Monotonicity is a schematic result.** The coarse MSB must match its lower bits to ≈ 0.1 % for
  silicon monotonicity; mismatch is not simulated here (MC switches off). The layout needs common
  centroid units; otherwise the trim logic must tolerate a few non-monotonic carries.
- **Flicker corner** is of Issc alone (ideal reference current); the bias cell's noise adds in the
  loop. It is verified later in the noise budget.
- Off-state leakage of the lvt Φ1 gate at 125 °C adds a small current into vc (not separated from
  the injection terms in these runs; it is inside the measured V_eq).

## Not run

No mismatch (Monte Carlo switches off), no layout or extraction, no transient noise; the clocks and
the 2.84 µA are ideal (the divider's real edges and skew, the bias cell's spread and noise are not
in these figures); ck2/ck4 skew tolerance is argued from the gate order, not simulated; the flicker
corner comes from `.noise` with ck4 held high (charging state), not from a cyclostationary analysis.

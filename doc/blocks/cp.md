# cp: cascoded current-steering charge pump

Schematic `xschem/cp.sch` (symbol `xschem/cp.sym`), bench `benches/blocks/cp_tb.sp`. First cut, schematic
only (no layout, no extraction).

## Ports (subcircuit order)

`up upb dn dnb vc icp r0 r1 en vdd vss`

| port | dir | meaning and levels |
|---|---|---|
| up, upb | in | UP pulse and its complement, full swing 0 / vdd. up = 1 sources Icp into vc (upb = 0 turns on the vc switch, up = 1 turns off the dump switch). |
| dn, dnb | in | DN pulse and its complement, full swing. dn = 1 sinks Icp from vc. |
| vc | inout | control voltage; window 0.45-1.25 V. No wire load inside the cell (cw_vc belongs to pll_core, the level above). |
| icp | inout | reference current input: 1.17 uA sourced into the port by `bias`. The cell provides the diode (a self-cascode NMOS); driven by the `bias` cell the port sits at 0.71 V (tt), 0.69 V (ss), 0.73 V (ff) (op of bias + cp, run folder, see below). |
| r0, r1 | in | ratio code: Icp = (6 + r0 + 2 r1) x I(icp). r1r0 = 00: 6 units, 7.0 uA (N = 24); 01: 7 units, 8.2 uA (N = 28); 10: 8 units, 9.4 uA (N = 32). 11 gives 9 units (10.5 uA), not a defined ratio. |
| en | in | 1 pumps; 0 opens every unit's enable switch: no UP or DN current, vc left floating. |
| vdd, vss | inout | supply, 1.8 V +-5 %. |

## Circuit

- Bias: the icp port is the gate line of every NMOS current device. Its diode is a self-cascode: a
  regular nfet 1/2 um below an nfet_01v8_lvt 2/0.5 um with the same gate; the lvt device's lower
  threshold and 8x W/L hold the lower device at Vds about 0.16 V. All NMOS units are copies of this
  pair, so no NMOS cascode gate voltage is needed. One NMOS unit sinks 1.17 uA from a wide-swing
  PMOS reference (source 4/2 um, gate tied to the cascode drain vbp; cascode 4/0.5 um on vcp); a
  second NMOS unit pulls 1.17 uA through a long PMOS diode (0.42/4 um) that makes vcp.
  (A wide-swing NMOS side with a generated cascode gate would form a loop vbp -> vcn -> vbp with a
  stable zero-current state; the self-cascode avoids it without a start-up circuit.)
- UP: 6 + 1 + 2 PMOS units (source, enable switch, cascode) joined at node ps; two pfet_01v8_lvt
  switches steer ps to vc (gate upb) or to the dump node (gate up).
- DN: 6 + 1 + 2 NMOS self-cascode units with the enable switch between the lower and upper device,
  joined at node ns; two nfet switches steer ns to vc (gate dn) or to dump (gate dnb).
- The reference copies carry always-on copies of the enable switches, so units and references see
  the same drops.
- Dump buffer: two 5-transistor OTAs in parallel, both in unity gain (output tied to the inverting
  input, vc on the other): an nfet_01v8_lvt input pair for the upper part of the window and a
  pfet_01v8_lvt input pair for the lower part; each tail about 12 uA (above Icp at N = 32), so the
  buffer can carry the full pump current when only one source is steered to vc. An 8 x 8 um MIM
  capacitor (about 0.15 pF) on dump compensates the buffer. The buffer is not gated by en.
- Control logic: enb = !en, e0 = en & r0, e1 = en & r1 (static CMOS).
- Estimated wire loads (cw_*) on the internal nets, 2 fF per fan-out.

Device count 113 (with multipliers); the sum of W x L is about 280 um2, plus the 64 um2 MIM
capacitor (which may sit above the devices). Area with diffusions and spacing not estimated.

## Budgets against measured figures

Runs: `ngspice -b benches/blocks/cp_tb.sp` at tt_27C_1v80; the same deck with the header of
ss_125C_1v71 or ff_m40C_1v89 (copies in `build/run/cp/`). Ideal 1.17 uA into icp.

| budget (architecture.md) | limit | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| Icp at vc 0.85 V, N = 24 / 28 / 32 (UP) | 7.0 / 8.2 / 9.4 uA | 7.016 / 8.185 / 9.355 | 7.023 / 8.194 / 9.364 | 7.017 / 8.186 / 9.355 | iup_nXX_0v85 |
| Icp at vc 0.85 V, N = 24 / 28 / 32 (DN) | same | 7.025 / 8.194 / 9.364 | 7.021 / 8.189 / 9.357 | 7.024 / 8.195 / 9.365 | idn_nXX_0v85 |
| UP/DN mismatch over 0.45-1.25 V, worst ratio | <= 5 % | 0.36 % | 0.74 % | 0.22 % | mismatch_pct_nXX |
| same at vdd 1.71 V | <= 5 % | 0.41 % | 0.74 % | 0.28 % | mismatch_pct_nXX_1v71 |
| current within 10 % of its 0.85 V value over the window at vdd 1.71 V (worst of UP, DN, ratios) | <= 10 % | 0.41 % | 0.73 % | 0.26 % | spread_*_pct_nXX_1v71 |
| charge per edge (largest of rising and falling, vc 0.45 / 0.85 / 1.25 V, N = 32) | <= 5 fC | 0.81 fC | 0.95 fC | 0.76 fC | q_edge_max_fc |
| net charge per reference cycle at lock, vc 0.45 / 0.85 / 1.25 V | (printed) | 0.086 / -0.005 / -0.095 fC | 0.120 / 0.006 / -0.160 fC | 0.067 / -0.019 / -0.057 fC | q_cycle_fc_0vYY |
| vc ripple in one cycle (2 pF) | (printed) | 0.49 mV | 0.56 mV | 0.47 mV | ripple_pp_mv |
| en = 0: leakage into vc (DC, vc 0.45-1.25 V, switches on or off) | high impedance | 26 pA | 0.62 nA | 24 pA | leak_en0_pa |
| en = 0 with up/dn still pulsing: net charge per cycle | (printed) | 0.31 fC | 0.32 fC | 0.28 fC | q_cycle_en0_fc |
| charge into vc when en falls | (printed) | 0.36 fC | 0.46 fC | 0.29 fC | q_en_off_fc |
| supply current at rest (en = 1, N = 32; the icp current not counted) | part of 0.5 mW | 35.8 uA | 36.0 uA | 35.8 uA | idd_ua |

Every budget row is met at the three corners, with wide margin. What the figures do not cover:
the mismatch is systematic only (no Monte Carlo mismatch run); the pump's noise was not simulated;
no layout, so no extracted parasitics beyond the cw_* estimates.

Further runs made from copies of the bench in `build/run/cp/` (not part of the bench):

- Compliance (DC sweep 0.1-1.7 V, N = 32, where the current is 1 % off its 0.85 V value): UP flat
  up to 1.47 V (tt), 1.29 V (ss), 1.62 V (ff); DN flat down to 0.28 V (tt), 0.36 V (ss), 0.22 V (ff).
- Single pulses (only up, or only dn, pulsing; tt, vc 0.85 V; copy of the bench's first transient
  version, trapezoidal integration): one 200 ps
  pulse delivers 1.74 fC (UP) and 1.76 fC (DN), i.e. an effective width of 186-188 ps at 9.36 uA.
- Dump node during an UP-only pulse (tt): dips 10.6 mV below vc and returns in about 3 ns, no
  ringing; between pulses dump - vc is +0.6 mV.
- With the real `bias` cell driving icp (op, N = 24, vc 0.85 V): Iup / Idn = 7.030 / 7.039 uA (tt),
  7.208 / 7.206 uA (ss), 7.221 / 7.229 uA (ff).

## Benches and their cost

`benches/blocks/cp_tb.sp`. In the transient the pump's up/upb/dn/dnb come from the real PFD (cell
`pfd`, one per pump copy, with the 2 fF output wires of pll_core), whose ref and fb come from two
kit inverters each (div678's output stage) at zero phase error; en falls through a small logic
buffer (design review F5). So up and dn pulse together for the PFD's own reset width, 383.6 ps at tt
(new figure pfd_pulse_ps), instead of the ideal 200 ps pulse with 30 ps edges. In the DC parts the
parameter-driven inputs pass through logic buffers whose outputs at rest are the rails.

Cost, one thread, per corner: 96 s at tt_27C_1v80, 125 s at ss_125C_1v71, 243 s at ff_m40C_1v89,
129-214 s at the four crossings.

Figures that moved at tt when the ideal sources gave way to the drivers (old: ideal source, new:
driven):

| figure | ideal source | driven |
|---|---|---|
| q_cycle_fc_0v45 / _0v85 / _1v25 | 0.086 / -0.005 / -0.095 fC | -0.008 / 0.331 / 0.258 fC |
| q_on_fc_0v85 / q_off_fc_0v85 | -0.155 / 0.151 fC | -0.071 / 0.403 fC |
| q_edge_max_fc (budget 5 fC) | 0.81 fC | 1.05 fC |
| ripple_pp_mv | 0.49 mV | 0.63 mV |

Unchanged: every DC figure (currents, mismatch, spread, leakage), q_cycle_en0_fc 0.31 fC,
q_en_off_fc 0.36 fC, idd_ua 35.8 uA. The net charge of 0.33 fC per cycle at 0.85 V with the real
pulse is 35 fs of static phase error at 9.4 uA: no budget moves. The bench costs more than before
(three PFDs in every DC point and in the transient).

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh cp`): PFD pulse 502 / 301 ps, q_edge_max 1.13 / 1.05 fC, net charge
per cycle at 0.85 V 0.21 / 0.35 fC, ripple 0.74 / 0.60 mV, DC figures as before: every budget row
holds.

Runs: `ngspice -b benches/blocks/cp_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe (drivers)
against the same deck at commit d675334 (ideal sources), the same netlists; costs are seconds of one
core on the shared machine with two runs side by side; the crossings' costs are those of
`benches/crossings.sh` (doc/crossings.md), the ss and ff costs of `benches/blocks/misc_corners.sh`.

## For the level above (pll_core and the loop benches)

- up/upb and dn/dnb must be complementary full-swing pairs, edges aligned; at lock the PFD's reset
  pulse drives both together.
- icp expects a current source (the bias output); the port is a diode at about 0.7 V.
- en = 0 stops both sources but the steering switches still move charge when up/dn toggle (about
  0.3 fC per cycle): hold the PFD in reset while en = 0 (the refmon policy does).
- The dump buffer stays on with en = 0 (about 24 uA) as long as icp carries current; it stops
  when bias is disabled.
- Re-enabling (en 0 -> 1) recharges the internal nodes from ps/ns; it was not timed in the bench.

## Failures met in this first cut

1. `pfet_01v8_lvt` at L = 0.15 um: ngspice stopped with "could not find a valid modelname". Cause:
   the kit's lvt PMOS bins start at L = 0.35 um (the L >= 0.15 rule holds for nfet_01v8_lvt only).
   Fix: the lvt PMOS switches use L = 0.35 um.
2. Leakage with en = 0: 23 nA at tt and 200 nA at ss (125 C) into vc with up = 1. Cause: the UP
   enable switches were lvt PMOS between the cascode and ps; off, they leaked from vdd through the
   conducting cascode into vc. Fix: the enable switch sits between the source device and the
   cascode (Vsg about 1.3 V when on), regular Vt, L = 0.5 um (at L = 0.15 um a regular PMOS still
   leaked 1.7 nA/um at ss); leakage now 26 pA (tt), 0.62 nA (ss).
3. Dump buffer draft (prototype in the run folder): the NMOS-input OTA with a regular-Vt PMOS mirror
   load lost its input device's saturation above vc = 1.05 V (dump 100 mV below vc at 1.25 V).
   Cause: the load's Vsg (about 1.0 V) put the input drain below the input gate by more than Vth.
   Fix: lvt PMOS load and L = 1 um input pairs; unloaded error now below 14 mV over 0.3-1.5 V at
   the three corners (prototype runs).
4. Transient bench stopped with "timestep too small" at a pulse edge (trapezoidal integration, in a
   variant with the DC instances enabled). Fix: the transient part uses gear integration.
5. Transient bench: the first window for the per-cycle charge included the en = 0 step, which put
   -0.1 fC into "per cycle". Fix: en now falls after the last sampled cycle, and the en step is
   printed on its own (q_en_off_fc).

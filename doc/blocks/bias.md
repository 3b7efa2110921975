# bias: beta-multiplier reference with start-up

Schematic `xschem/bias.sch` (symbol `xschem/bias.sym`), bench `benches/blocks/bias_tb.sp`. First cut,
schematic only (no layout, no extraction).

## Ports (subcircuit order)

`en icp issc ibias vdd vss`

| port | dir | meaning and levels |
|---|---|---|
| en | in | 1 runs the reference; 0 shuts it down (every output carries no current, about 15 pA at tt, 0.17 nA at ss). Full-swing logic. |
| icp | out | 1.17 uA sourced into the charge pump's diode (one pump unit; the pump makes 6 + ratio units). |
| issc | out | 2.84 uA sourced into the sensing circuit's diode (one unit at mid trim). |
| ibias | out | 10 uA sourced into a comparator diode. |
| vdd, vss | inout | supply, 1.8 V +-5 %. |

The outputs are long-L PMOS sources (L = 4 um, no cascode) for a consumer port at 0.5-0.8 V; at a
port above about 1.0 V the current would fall off (not characterised).

## Circuit

- Core: NMOS MN1 (diode, 2/2 um) and MN2 (4 copies, source on R1), PMOS mirror MP1/MP2 (4 units of
  2/4 um each). R1 is a `res_high_po_0p69`, 36.5 um long (about 17 kOhm at tt), which sets about
  5 uA per branch (5.02 uA at tt); vn = 0.76 V, IR1 = 0.089 V. The PMOS gate line vp feeds all outputs; a 2/4 um
  unit carries 1.25 uA.
- Outputs: ibias 8 units; icp one device 1.82/4 um; issc 2 x 2.36/4 um. The two widths were set
  from the tt run so the currents land on their nominal values (narrow-width effect).
- Start-up: a weak pull-up (two 0.42/8 um PMOS in series, on while en = 1) holds node st high while
  vn is low; st turns on MS, which pulls vp down; MP1 then lifts vn and MSN (2/0.5 um) pulls st to
  about 6 mV, turning MS off. The pull-up draws 0.69 uA in operation (tt; 0.51 uA ss, 0.97 uA ff).
- Enable: en = 0 pulls vp to vdd and vn to vss and holds st low.
- (Branch current, pull-up current and st above: operating point of bias_tb.sp with the device
  currents printed, a copy in `build/run/cp/`, at each corner's header.)
- Estimated wire loads (cw_*) on vp, vn, st, enb.

Total supply current about 25 uA (cores, start-up and the 14 uA of outputs). Sum of W x L of the
devices plus the resistor about 210 um2.

## Budgets against measured figures

Runs: `ngspice -b benches/blocks/bias_tb.sp` at tt_27C_1v80; the same deck with the header of
ss_125C_1v71 or ff_m40C_1v89 (copies in `build/run/cp/`). Each output sources into a
diode-connected nfet (icp 1/2 um, issc 2/2 um, ibias 8/2 um).

| quantity | budget | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| icp | 1.17 uA nominal | 1.172 uA (+0.2 %) | 1.201 uA (+2.6 %) | 1.204 uA (+2.9 %) | icp_ua, icp_err_pct |
| issc | 2.84 uA nominal | 2.839 uA (-0.03 %) | 2.941 uA (+3.6 %) | 2.885 uA (+1.6 %) | issc_ua, issc_err_pct |
| ibias | 10 uA nominal | 10.04 uA (+0.4 %) | 10.33 uA (+3.3 %) | 10.27 uA (+2.7 %) | ibias_ua, ibias_err_pct |
| consumer port voltage icp / issc / ibias | 0.5-0.8 V | 0.70 / 0.71 / 0.69 V | 0.68 / 0.69 / 0.66 V | 0.72 / 0.73 / 0.71 V | v_icp, v_issc, v_ibias |
| start-up from VDD ramp (0 -> vdd in 100 ns, en tied to VDD), to within 2 % of final | <= 1 us | 0.37 us | 0.40 us | 0.34 us | t_start_vdd_us |
| start-up from en rising, VDD up | <= 1 us | 0.30 us | 0.32 us | 0.26 us | t_start_en_us |
| power, whole cell including outputs | < 100 uW | 44.6 uW | 43.3 uW | 48.4 uW | power_uw |
| icp change from vdd 1.71 to 1.89 V | (printed) | 2.1 % | 1.7 % | 2.5 % | icp_vdd_pct |
| largest output current with en = 0 | none | 0.015 nA | 0.17 nA | 0.014 nA | ioff_na |
| supply current with en = 0 | (printed) | 0.04 nA | 0.51 nA | 0.04 nA | idd_off_na |

Every row is met at the three corners. Spread of the outputs over the three corners: within
+3.6 % of nominal (this beta multiplier lands close to its tt current at ss 125 C and ff -40 C;
temperatures in between and the sf/fs corners were not run). The start-up time counts from the
start of the VDD ramp (or of the en edge) to the last moment any output is more than 2 % from its
final value.

Not run: Monte Carlo mismatch of the output mirrors, noise, temperature sweep, the other two
process corners (sf, fs), slow VDD ramps (only the 100 ns ramp).

## Benches and their cost

`benches/blocks/bias_tb.sp`. en comes from a small logic buffer, two kit inverters (0.42/0.84 um,
then 0.84/1.68 um) on their own supply (design review F5); in the start-up copy s2 the buffer sits
on that copy's supply; copy s1 keeps en tied to its ramping VDD.

Cost, one thread, per corner: 3 s at tt_27C_1v80, 4 s at ss_125C_1v71, 4 s at ff_m40C_1v89, 3-4 s at
the four crossings.

No figure moved by 1 % or more: t_start_en_us 0.2988 -> 0.2996 us, every other figure the same to
four digits.

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh bias`): t_start_en_us 0.325 / 0.258 us, every other figure as before.

Runs: `ngspice -b benches/blocks/bias_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe (drivers)
against the same deck at commit d675334 (ideal sources), the same netlists; costs are seconds of one
core on the shared machine with two runs side by side; the crossings' costs are those of
`benches/crossings.sh` (doc/crossings.md), the ss and ff costs of `benches/blocks/misc_corners.sh`.

## For the integrator

- Each consumer must present a diode-connected NMOS (or equivalent) at 0.5-0.8 V; an open output
  pulls its node to vdd and carries no current.
- en: active high; with en = 0 all outputs are off, so the pump (and its dump buffer) and the
  sensing circuit carry no current either. Allow 0.4 us after en rises (or VDD is up) before
  relying on the currents (the sequencer's bias wait of 32 reference periods is 1.02 us).
- The currents track each other (one vp line); their absolute value moves +3.6 % at most over the
  three corners in these runs.

## Failures met in this first cut

1. A 0.42/20 um PMOS (start-up pull-up) stopped ngspice at ss_125C_1v71 with the fatal BSIM4
   parameter check "Pclm = -0.001 is not positive". Cause: L = 20 um lies outside the kit's bins at
   that corner. Fix: two 0.42/8 um devices in series.
2. At ff_m40C_1v89 the start-up circuit stayed on (st at 1.63 V) and the core settled at about 40 %
   of its current (3.5 uA instead of 8.9 uA in the prototype). Cause: the sense NMOS (1/0.5 um) at
   vn = 0.68 V could not overcome the pull-up. Fix: sense NMOS 2/0.5 um and a weaker pull-up (two
   L = 8 um devices in series); st now 5.8 mV (tt), 5.2 mV (ss), 6.8 mV (ff) in operation.
3. Start-up from en took 0.69 us (tt). Cause: the kick device MS discharged vp (about 1.3 pF of PMOS
   gates, estimated from their areas) into vn, where MN1 only took a fraction of a uA. Fix: MS
   discharges vp to vss; now 0.30 us.
4. The bench first read a 1.9 us start-up at tt: the currents through the 0 V sense sources rang
   with trapezoidal integration at 5 ns steps (the node voltages had settled). Fix: the start-up
   transient uses gear integration.
5. In ngspice's control language `>` inside `let` and `if` is taken as an output redirection
   ("ambiguous output redirect"). Fix: the benches use `gt`.

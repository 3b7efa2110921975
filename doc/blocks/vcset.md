# vcset: park vc at 0.85 V

Schematic `xschem/vcset.sch` (symbol `xschem/vcset.sym`), bench `benches/blocks/vcset_tb.sp`. First cut,
schematic only (no layout, no extraction).

## Ports (subcircuit order)

`vc set vdd vss`

| port | dir | meaning and levels |
|---|---|---|
| vc | inout | control voltage (on Cp). Connected to the divider through the switch only while set = 1. |
| set | in | active high, full swing 0 / vdd. 1: vc is pulled to 0.85/1.8 of vdd; 0: switch open, divider off. |
| vdd, vss | inout | supply, 1.8 V +-5 %. |

## Circuit

- Divider: header pfet MPH (8/0.15 um, gate setb) from vdd, then `res_high_po_0p35` RT (L = 14.66 um,
  15.0 kOhm) to the tap `mid`, and RB (L = 13.44 um, 14.3 kOhm) to vss. The header is part of the top
  arm (about 0.46 kOhm at 60 uA). With set = 0 the header is off: no divider current, and `mid` falls
  to vss through RB.
- Switch: transmission gate MTN 8/0.15 um (gate set) and MTP 16/0.15 um (gate setb) between vc and
  `mid`, about 0.6 kOhm at 0.85 V (tt).
- setb from a minimum inverter (0.42 / 0.84 um).
- Thevenin resistance of the divider 7.6 kOhm; with the switch, 8.2 kOhm in all (from the bench's
  hold figure: 16.4 mV / 2 uA). Time constant on Cp + 20 fF: 17 ns.
- Wire loads: cw_setb 4 fF (fan-out 2), cw_mid 2 fF.
- The settled value is a fixed fraction of vdd (0.4723); it moves with the supply, by design.

Device count 5 MOS, 2 resistors (28.1 um of 0.35 um poly); sum of W x L of the MOS 5 um2.

## Budgets against measured figures

Run: `ngspice -b benches/blocks/vcset_tb.sp` at tt_27C_1v80; copies with the ss_125C_1v71 and ff_m40C_1v89
headers made and run by `benches/blocks/misc_corners.sh vcset` (in `build/run/misc/`). vc of every copy
carries `cp_mim` and 20 fF; set rises at 20 ns. Times are from set crossing vdd/2 to vc entering
0.85 V +- 50 mV.

| budget | limit | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| settled vc, no load | 0.85 V at tt | 0.8501 V | 0.8076 V | 0.8927 V | vcset_vc_settled_v |
| time from 0 V into 0.85 V +- 50 mV | <= 0.3 us | 46 ns | 101 ns | 27 ns | vcset_t_from_0_ns |
| time from vdd into 0.85 V +- 50 mV | <= 0.3 us | 51 ns | 50 ns | 63 ns | vcset_t_from_vdd_ns |
| vc with 2 uA drawn / pushed | 0.85 V +- 20 mV at tt | 0.8340 / 0.8665 V | 0.7885 / 0.8270 V | 0.8792 / 0.9063 V | vcset_vc_load_*_2ua_v |
| change from no load (larger of the two) | <= 20 mV | 16.4 mV | 19.4 mV | 13.6 mV | vcset_hold_err_2ua_mv |
| leakage into vc, set = 0, vc at 0.45 / 1.25 V | negligible | 0.8 / 1.1 pA | 12 / 79 pA | 1.1 / 0.6 pA | vcset_leak_at_*_pa |
| supply current, set = 0 | no divider current | 0.9 nA | 14 nA | 0.2 nA | vcset_idd_off_na |
| power, set = 1 | < 50 uW together with vcmon | 107 uW | 83 uW | 137 uW | vcset_power_on_uw |

`vcset_pass` (every row above except power and the settled value) is 1 at all three corners.
At ss the settled value is 42 mV below 0.85 V and at ff 43 mV above (the divider follows vdd); the time
from 0 V at ss is longer because the final value, 0.8076 V, is only 7.6 mV inside the band.

Leakage effect: 79 pA (ss, vc at 1.25 V) against the 9.4 uA pump is a static phase error of
32 ns x 79 pA / 9.4 uA = 0.3 ps.

**Budget missed: power while set = 1.** Holding vc within 20 mV against 2 uA needs a Thevenin
resistance (with the switch) under 10 kOhm: a 20 kOhm divider would move vc by 40 mV at 2 uA. A
passive divider of 7.6 kOhm draws 60 uA, 107 uW at tt, above the 50 uW shared with vcmon. The divider
is on only while set = 1 (band search, reference lost); with set = 0 it draws 0.9 nA. The two
requirements cannot both be met by a passive divider; a buffered 0.85 V (a small unity-gain amplifier
from a high-resistance divider) would meet both, at the cost of a bias current and a compensation
capacitor. Not done in this cut.

## Benches and their cost

`benches/blocks/vcset_tb.sp`. set comes from a small logic buffer, two kit inverters (0.42/0.84 um,
then 0.84/1.68 um) with 4 fF of wire (design review F5); the off copies' set is the same buffer held
low.

Cost, one thread, per corner: 2 s at tt_27C_1v80, 2 s at ss_125C_1v71, 2 s at ff_m40C_1v89, 2-2 s at
the four crossings.

No figure moved by 1 % or more (vcset_t_from_0_ns 45.6 -> 45.7 ns, times still counted from set at
the pin).

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh vcset`): from 0 V into the window 100.7 / 27.4 ns, hold 19.4 / 13.6
mV, vcset_pass 1.

Runs: `ngspice -b benches/blocks/vcset_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe (drivers)
against the same deck at commit d675334 (ideal sources), the same netlists; costs are seconds of one
core on the shared machine with two runs side by side; the crossings' costs are those of
`benches/crossings.sh` (doc/crossings.md), the ss and ff costs of `benches/blocks/misc_corners.sh`.

## Failures

- Hold at ss with a 6/12 um switch: 20.1 mV at 2 uA (vcset_tb, copy at ss_125C_1v71), over the
  20 mV. Cause: the switch's resistance rises about 80 % at ss (lower overdrive at 1.71 V, 125 C).
  Fix: switch widened to 8/16 um: 19.4 mV at ss, 16.4 mV at tt.

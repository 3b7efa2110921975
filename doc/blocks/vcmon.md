# vcmon: control-voltage monitor

Schematic `xschem/vcmon.sch` (symbol `xschem/vcmon.sym`), benches `benches/blocks/vcmon_tb.sp` (thresholds,
delay, power) and `benches/blocks/vcmon_kick_tb.sp` (kick on vc). First cut, schematic only (no layout, no
extraction).

## Ports (subcircuit order)

`vc ck hi lo vdd vss`

| port | dir | meaning and levels |
|---|---|---|
| vc | inout | control voltage (on Cp); only gates of the two comparators' input devices. |
| ck | in | the 31.25 MHz reference, full swing. Both comparators decide on its rising edge and reset while ck = 0. |
| hi | out | 1 while vc > 1.15 V at the last rising edge of ck; full swing, held for the whole period. |
| lo | out | 1 while vc < 0.55 V at the last rising edge of ck; full swing, held for the whole period. |
| vdd, vss | inout | supply, 1.8 V +-5 %. |

Near the thresholds hi and lo change 0.3-1.6 ns after the ck edge (table below) and hold until the next edge; they are
stable for a flip-flop in the ref domain on the following edge. Their state after power-up is not
defined until the first rising edge of ck; with ck stopped they hold their last value.

## Circuit

- Thresholds: `res_xhigh_po_0p35` divider vdd - RA (L = 21.67 um) - vth_hi - RB (20.23 um) - vth_lo -
  RC (18.40 um) - vss, about 400 kOhm in all, 4.5 uA; ratios 0.65 : 0.60 : 0.55 of 1.8 V, tuned so the
  measured thresholds at tt sit on 0.55 / 1.15 V. Each tap has a MOS decoupling capacitor of
  8 x 8 um (about 0.5 pF): an nfet gate on vth_hi, a pfet gate on vth_lo (an nfet gate at 0.55 V
  would sit near its threshold).
- hi comparator: n-input StrongARM (input common mode 1.15 V). Tail 2/0.15 um (gate ck), inputs
  1/0.3 um (vc and vth_hi), cross-coupled inverters 1/0.15 um, four precharge pfets 0.5/0.15 um on
  the outputs and the input drains (no memory from one decision to the next).
- lo comparator: p-input StrongARM (input common mode 0.55 V, where an n pair would have no
  headroom at ss): the mirror image, evaluating while ckb = 0 (ckb from a small inverter), inputs
  1/0.3 um pfets, tail 4/0.15 um.
- Each comparator output pair drives two equal inverters and then an SR latch (NOR for hi, NAND for
  lo), so each StrongARM output sees the same load whatever the latch holds. hi and lo come from an
  output inverter on one side of the latch, with a dummy inverter on the other side.
- Wire loads: cw_ckb 10 fF (fan-out 5), 2 fF on each of oh1, oh2, ol1, ol2, sh, rh, sl, rl,
  vth_hi, vth_lo.

The n comparator kicks vc down when it fires and the p comparator kicks it up, so their kicks
partly cancel. Device count 58 MOS, 3 resistors (60 um of 0.35 um poly); sum of W x L 136 um2,
128 um2 of it the two decoupling capacitors.

## Budgets against measured figures

Runs: `ngspice -b benches/blocks/vcmon_tb.sp` and `ngspice -b benches/blocks/vcmon_kick_tb.sp` at tt_27C_1v80;
copies with the ss_125C_1v71 and ff_m40C_1v89 headers made and run by
`benches/blocks/misc_corners.sh vcmon vcmon_kick` (in `build/run/misc/`).

vcmon_tb: vc from a source ramps 0.4 -> 1.3 -> 0.4 V, at 78 mV/us (2.5 mV per ck period) through
0.47-0.63 V and 1.04-1.26 V and fast elsewhere; a threshold is vc when the output crosses vdd/2. The
outputs are also checked at 0.4 V and 1.3 V. Resolution is one ck period, 2.5 mV.

| budget | limit | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| hi threshold, vc rising / falling | 1.15 V +- 30 mV | 1.1545 / 1.1509 V | 1.0966 / 1.0930 V | 1.2123 / 1.2087 V | vcmon_th_hi_up_v, _down_v |
| hi threshold, mean, error | +- 30 mV | +2.7 mV | **-55.2 mV** | **+60.5 mV** | vcmon_th_hi_err_mv |
| lo threshold, vc rising / falling | 0.55 V +- 30 mV | 0.5521 / 0.5484 V | 0.5246 / 0.5209 V | 0.5795 / 0.5759 V | vcmon_th_lo_up_v, _down_v |
| lo threshold, mean, error | +- 30 mV | +0.2 mV | -27.2 mV | +27.7 mV | vcmon_th_lo_err_mv |
| chatter (first vs last output change on the rising ramp) | (printed) | 0 / 0 mV | 0 / 0 mV | 0 / 0 mV | vcmon_chatter_*_mv |
| ck edge to hi rising / lo rising | (printed) | 0.50 / 1.43 ns | 0.65 / 1.60 ns | 0.32 / 1.10 ns | vcmon_*_delay_ps |
| power (divider and comparators) | < 50 uW with vcset | 13.3 uW | 11.5 uW | 15.9 uW | vcmon_power_uw |

`vcmon_pass` is 1 at tt and 0 at ss and ff.

vcmon_kick_tb: vc on `cp_mim` + 20 fF, fed through 10 MOhm from 0.55, 0.85 or 1.15 V; the kick is the
peak-to-peak ripple of vc over four ck periods after 0.2 us. The ripple is a step while ck = 1 that
is taken back while ck = 0 (the charge returns at reset); the mean shift of vc over one period is also
printed.

| budget | limit | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| kick on vc at 0.55 / 0.85 / 1.15 V, peak to peak | <= 1 mV | 0.59 / 0.60 / 0.74 mV | 0.55 / 0.52 / 0.65 mV | 0.68 / 0.71 / 0.85 mV | vcmon_kick_pp_at_*_mv |
| mean shift of vc over one period | (printed) | +0.13 / -0.16 / -0.38 mV | +0.09 / -0.14 / -0.34 mV | +0.18 / -0.17 / -0.42 mV | vcmon_kick_mean_at_*_mv |

`vcmon_kick_pass` is 1 at all three corners.

**Budget missed: the hi threshold at ss and ff (-55 / +60 mV against +-30 mV).** The taps are a
fixed fraction of vdd, so vdd +-5 % moves 1.15 V by +-57 mV and 0.55 V by +-27.5 mV; the lo threshold
stays inside +-30 mV in both ramp directions, with 0.5 mV to spare at worst (ff, vc rising), the hi
threshold cannot. A divider of vdd cannot give an
absolute threshold across the supply range. Fix, not done in this cut: take the taps from a
supply-independent reference (a bandgap, or a reference voltage from `bias` if it provides one), or
specify the upper threshold relative to vdd: the pump's upper headroom limit itself moves with vdd,
and at 1.71 V the measured 1.093 V still leaves 0.16 V to the 1.25 V window edge.

Random offset of the comparators (input pairs 1/0.3 um) was not run (no Monte Carlo); it adds to the
errors above.

## Benches and their cost

`benches/blocks/vcmon_tb.sp`. ck (ref_in) comes from two kit inverters (0.42/0.84 um, then 0.84/1.68
um) on the ref_in net's 6 fF of wire and the PFD's and BBPD's input gates (9.2 fF in all); vc stays
an ideal source, the analog input the thresholds are read against (design review F5). The output
delays are now counted from the ck pin's edge. `benches/blocks/vcmon_kick_tb.sp` has one such driver
per copy.

Cost, one thread, per corner: 75 s at tt_27C_1v80, 130 s at ss_125C_1v71, 137 s at ff_m40C_1v89,
118-123 s at the four crossings.

Figures that moved at tt when the ideal sources gave way to the drivers (old: ideal source, new:
driven):

| figure | ideal source | driven |
|---|---|---|
| vcmon_hi_delay_ps (from the ck pin's edge) | 498 ps | 443 ps |
| vcmon_kick_pp_at_0v85_mv / _1v15_mv, _max_mv | 0.599 / 0.736 mV | 0.611 / 0.747 mV |

Unchanged: every threshold (1.1544 / 1.1509 / 0.5521 / 0.5484 V), no chatter, lo delay 1428 ps,
power 13.3 uW, vcmon_pass 1, vcmon_kick_pass 1. vcmon_kick_tb costs 15 s at tt and 22-26 s at the
crossings.

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh vcmon`): thresholds as with the ideal source (hi 1.0967 / 1.2123 V
rising, out of budget as above; lo 0.5246 / 0.5795 V), hi delay 673 / 307 ps, lo delay 1597 / 1173
ps, kick at most 0.64 / 0.87 mV.

Runs: `ngspice -b benches/blocks/vcmon_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe (drivers)
against the same deck at commit d675334 (ideal sources), the same netlists; costs are seconds of one
core on the shared machine with two runs side by side; the crossings' costs are those of
`benches/crossings.sh` (doc/crossings.md), the ss and ff costs of `benches/blocks/misc_corners.sh`.

## Failures

- Thresholds wrong and chattering in the first threshold runs (vcmon_tb at tt with a 1-2 ns largest
  step): hi showed 42 mV of hysteresis and lo toggled on alternate ck periods over +-23 mV around its
  threshold. Cause: the integrator stepped over the start of the StrongARM's regeneration. A run with
  vc held fixed near the threshold gave the same decisions at 0.02 ns and 0.1 ns largest step and
  wrong or alternating ones at 0.5-2 ns. Fix: largest step 0.1 ns in both vcmon benches (cost from
  about 30 s to about 100 s).
- Hysteresis of 27 mV on hi at ss (vcmon_tb copy at ss_125C_1v71, earlier ramp). Cause: the bench
  ramped slowly only through 1.10-1.20 V, and the ss threshold (1.09 V) lay in a fast segment. Fix:
  slow segments widened to 0.47-0.63 V and 1.04-1.26 V, covering all three corners.
- Kick 1.02 mV peak to peak at 0.55 V with 2/0.3 um p inputs (vcmon_tb, first version with the kick
  copies, tt), over the 1 mV budget. Cause: the gate charge of the p pair, twice the area of the n
  pair, is only partly cancelled by the n comparator's opposite kick. Fix: p inputs 1/0.3 um like the
  n inputs: 0.59 mV at 0.55 V, 0.74 mV worst at tt.
- A threshold check in vcmon_tb passed at ss and ff although the thresholds were out of range.
  Cause: ngspice read `$m-1.15` as a variable named `m-1.15`. Fix: `$m - 1.15` with spaces.

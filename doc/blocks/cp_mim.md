# cp_mim: loop-filter capacitor Cp

Schematic `xschem/cp_mim.sch` (symbol `xschem/cp_mim.sym`), bench `benches/blocks/cp_mim_tb.sp`. First
cut, schematic only (no layout, no extraction).

## Ports (subcircuit order)

`vc vss`

| port | dir | meaning and levels |
|---|---|---|
| vc | inout | control voltage, 0.45-1.25 V window. Top plate c0 of the MIM capacitor (met4 over capm). |
| vss | inout | ground. Bottom plate c1 (met3), so the bottom plate's own parasitic to the substrate lands on ground. |

No wire load inside the cell: vc is a port, and its 20 fF `cw_vc` belongs to the level above.

## Circuit and sizing

One `sky130_fd_pr__cap_mim_m3_1`, W = L = 31.47 um.

The kit model has an area term only: C = ca (W + dw) (L + dw), with ca = 2.00 fF/um2 and
dw = 0.15 um at typical (`parameters_cap_nom.spice`); it has no perimeter term (the xschem symbol's
label shows a 0.38 fF/um perimeter term, which the simulation model does not use). For 2.000 pF:
(W + 0.15)^2 = 1000 um2, W = 31.47 um, giving 31.62^2 um2 x 2.00 fF/um2 = 1.9997 pF.

Corner parameters: capacitors high (used with the ss header) ca = 2.23 fF/um2, dw = 0.245 um;
capacitors low (used with the ff header) ca = 1.78 fF/um2, dw = 0.055 um.

Area: capm 31.47 x 31.47 = 990 um2 (the architecture's Cp target is 1,000 um2).

## Budget against measured figures

Run: `ngspice -b benches/blocks/cp_mim_tb.sp` at tt_27C_1v80; copies with the ss_125C_1v71 and
ff_m40C_1v89 headers made and run by `benches/blocks/misc_corners.sh cp_mim` (in `build/run/misc/`).
The bench biases vc at 0.85 V, drives 1 V AC at 1 MHz, and takes C from the current.

| budget (architecture.md) | limit | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| Cp | about 2.0 pF | 1.9997 pF | 2.2430 pF | 1.7690 pF | cp_mim_c_pf |
| spread at the cap corners | +-11 % expected | -0.02 % | +12.2 % | -11.5 % | cp_mim_c_dev_pct |

The expected +-11 % is missed by 1.2 points at the high corner and by 0.5 points at the low corner: the
kit's ca moves +11.5 % / -11.0 % and dw adds +0.6 % / -0.6 %. Nothing in the cell can change this;
the loop model should use +12.2 % / -11.5 %.

## Benches and their cost

`benches/blocks/cp_mim_tb.sp`. The cell has no clock or data input (vc is biased by a source
carrying the AC test current), so the bench has no driver.

Cost, one thread, per corner: under 1 s at tt_27C_1v80, 0 s at ss_125C_1v71, 0 s at ff_m40C_1v89,
about 1 s at the four crossings.

Unchanged bench.

Driven at ss_125C_1v71 / ff_m40C_1v89 (`CORNERS="ss_125C_1v71 ff_m40C_1v89"
benches/blocks/misc_corners.sh cp_mim`): unchanged bench (2.2430 / 1.7690 pF).

Runs: `ngspice -b benches/blocks/cp_mim_tb.sp` at tt_27C_1v80, the deck of commit 43f51fe (drivers)
against the same deck at commit d675334 (ideal sources), the same netlists; costs are seconds of one
core on the shared machine with two runs side by side; the crossings' costs are those of
`benches/crossings.sh` (doc/crossings.md), the ss and ff costs of `benches/blocks/misc_corners.sh`.

## Failures

None met.

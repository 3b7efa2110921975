# cp_ssc: the drawn pump-and-sensing cell

## 1. Design

The cell holds the charge pump `cp`, the sensing circuit `ssc` with Cx, and the loop capacitor
`cp_mim` (Cp) on one vc, as `xschem/cp_ssc.sch` joins them. It is drawn by one Magic script,
`layout/cp_ssc.tcl`, with the kit's device generators and explicit wires. Five parts stand in one
column 60 um wide, each a cell of its own with a vss strap at its bottom and a vdd strap at its top.
The parts join over 0.6 um gaps on metal 2 at fixed x positions, and their straps join metal-3
rails at the left (vss) and right (vdd) edges. Cp (31.47 um square) lies over the PMOS DAC and the
switches, its bottom plate on the vss rail, and vc reaches its top plate from the gap between the
switches and the pump, next to the share switches.

`make layout` writes `build/layout/cp_ssc.gds` in about 10 s and runs Magic's antenna check on its
extraction, which fails the build on any violation. `make layout-plot` draws
`doc/plots/cp_ssc_layout.png` from that GDS.

| part (bottom to top) | holds | height |
|---|---|---|
| dacn | reference and ratio mirror (L = 4 um, one ring), its five xhigh_po resistors as snakes, the fine NMOS DAC (8 x 8 sink and cascode stacks in one ring), trim inverters t0-t4 and dsm with their switches | 22.2 um |
| dacp | binary PMOS mirror (114 fingers of 1.5/1 um in one ring, dummies at both ends), its source resistors, coarse switches and inverters t5-t9, cascode bias, MCVC | 14.55 um |
| sw | Cx and its switches, the cascode MPCAS, the phase generator as a CMOS row pair sharing one channel of eight tracks | 14.5 um |
| pump | DN units and bias copies in one ring in common centroid, UP units and the bias copy in one ring (near common centroid: the copy stands at one end), dummy gates at both ends of each array, enable logic, gate inverters, steering switches | 15.7 um |
| amp | the pump's replica amplifier, each pair with its tail in a ring, CD over it | 8.4 um |

Each device's contacts are read back from its generator cell. Resistors are flattened into their
part because Magic writes no resistor marker (urpm) for a generator subcell. Every wire is a
rectangle at coordinates in the script, and the phase generator's tracks are assigned by hand in a
table.

## 2. Ports

Subcircuit order: `up upb dn dnb cp_en ck4 ck2 r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en set vc icp
issc vdd vss`. The signal ports are labelled on metal-2 stubs at the left edge, r0 and r1 on metal-3
lines at the right edge, vc on the metal-2 crossing between the switches and the pump, vdd and vss
on their rails. The inner nets that the cpssc bench probes (the mirror's source nodes and the phase
lines) carry labels in the top cell, so that a drawing that no longer matches can still be probed.

## 3. Checks and figures

Run of record: the clean-clone CI run of commit 831d650, where `make test` ran
`signoff run signoff/cp_ssc.toml -j 2` beside the loop's configuration: 15.1 minutes for the spec
check and 4.1 for the planted fault, verdict SIGNOFF OPEN (cell_area_max is on the pending list).
The same configuration alone on two cores took 13.9 minutes (21.6 minutes of CPU) on the drawing
of aa02d52 with the bench's earlier start codes.

| item | result |
|---|---|
| drc (the kit's KLayout deck and Magic's full rules) | pass |
| lvs (Magic, netgen; shorted dummies dropped) | pass, 514 devices |
| pex (capacitance only) | pass, 1,358 wiring capacitors, 1.17 pF in all |
| antenna (Magic's antennacheck, `make layout`) | clean |
| cell_area_max (at most 4,000 um2) | 4,681 um2 (60.2 x 77.75 um): missed |
| cell_area (stretch, at most 1,500 um2) | missed |
| fault cp_ssc_phi2_open | caught by cell_ref_spur |

The bench rows on the extracted cell, in the run of record:

| corner | trim code | tries | LSB | phi1 / phi2 width | smallest gap | worst spur (k = 8) | k = 1 |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 721 | 4 | 8.3 nA | 649 / 647 ps | 96 ps | -70.0 dBc | -89.7 dBc |
| ss_125C_1v71 | 927 | 4 | 16.9 nA | 542 / 554 ps | 131 ps | -70.2 dBc | -95.3 dBc |
| ff_m40C_1v89 | 530 | 4 | 8.4 nA | 719 / 717 ps | 70 ps | -69.9 dBc | -78.2 dBc |

The same bench on the schematic (runs with `--schematic` on commit 61bcb40, its earlier start codes) gave
trim codes 446 / 635 / 278, widths 730 / 643 / 784 ps and gaps 108 / 141 / 84 ps. The limits are
300 ps for the width and 60 ps for the gap, so the drawn phase generator keeps 81 % and 16 % of
margin at its worst corners. The bench costs 4 to 7 minutes a corner on the extracted cell.

## 4. Wiring

Wiring capacitance of the extraction (the standalone run on aa02d52, the same drawing), typical rules:

| net | wiring | to vss | coupling from the phase lines |
|---|---|---|---|
| vc | 119 fF | 97 fF | p1 0.14, p1b 0.30, p2 0.46, chgb 0.18, dmpb 0.19 fF |
| x | 10.7 fF | 5.1 fF | p1 0.15, p1b 0.25, p2 0.40, chgb 0.19, dmpb 0.35 fF; 2.7 fF to vc |
| p1 / p1b / p2 | 6.5 / 10.8 / 9.2 fF | 2.3 / 2.5 / 2.7 fF | |
| chgb / c3 / dmpb | 12.7 / 9.2 / 9.2 fF | | |
| ck4 / ck2 | 2.6 / 8.0 fF | | |
| up / upb / dn / dnb | 1.3-1.5 fF each | | |

A full 1.8 V edge on p2 through its 0.46 fF moves vc by 0.4 mV on Cp's 2 pF, and the k = 8 line
(the sensing circuit's own 250 MHz) is about 0.4 mV of ripple at every corner.

## 5. Open items

- The extracted cell trims 275 codes higher than the schematic at tt and ss (721 against 446, 927
  against 635). The x node's 10.7 fF of wiring adds 28 % to Cx (38 fF), which raises V_eq, so the
  search asks for more Issc. At ss the code is 96 codes from the top of the range. Cx can be made
  smaller by the drawn x node's capacitance; that is a change of ssc.sch and of the loop's fit.
- The cell is 4,681 um2 against 4,000 um2. The switches' part leaves x 45-57 empty under Cx, and
  dacn is 22.2 um tall.
- The loop (`signoff/friar_clock.toml`) still runs on the schematic cells.

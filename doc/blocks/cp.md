# cp: cascoded current-steering charge pump

The pump sources or sinks Icp = (6 + r0 + 2 r1) × I(icp) into the control node vc. I(icp) comes
from the bias cell's pump DAC, 31.1 nA × (16 + t9..t5), so Icp follows the trim's coarse bits: at
tt, N × 0.249 µA at code 512 and N × 0.28-0.37 µA at the loop's own codes (6.9, 6.1 and 9.0 µA at
N = 24, 28 and 32 in the fit at bca08c2). Each current is
steered either into vc or into a dump node that a unity-gain buffer holds at vc, so the sources
never stop and vc sees only the steering switches. Schematic `xschem/cp.sch` (symbol
`xschem/cp.sym`), benches `benches/blocks/cp_tb.sp` and `benches/blocks/fit_cp_tb.sp`. The drawn
cell `layout/cp_ssc.tcl` still holds the previous pump (section 6).

## 1. Circuit

The icp port is the gate line of every NMOS current device. Its diode is a self-cascode (a regular
nfet 1/2 µm under an nfet_01v8_lvt 2/0.5 µm on the same gate), and every NMOS unit copies it, so no
NMOS cascode bias is needed. One NMOS unit pulls the PMOS reference (source 4/2 µm, wide-swing
cascode 4/0.5 µm) and makes vbp; a second pulls the cascode gate diode MPCG (0.42/2 µm) and makes
vcp. MPCG sits at L = 2 µm so that the sources keep 0.19-0.34 V and the cascodes stay saturated up
to ps ≈ 1.2 V at ss_125C_1v71.

The UP side is 6 + 1 + 2 PMOS units (source, enable switch, cascode) joined at ps, the DN side
6 + 1 + 2 NMOS self-cascode units with the enable switch between the lower and upper device,
joined at ns. Two lvt PMOS switches (1/0.35 µm) steer ps into vc or dump, and two nfet switches
(0.5/0.15 µm) steer ns. The reference branches carry always-on copies of the enable switches. The
dump buffer is an NMOS-input and a PMOS-input 5-transistor OTA in parallel, each in unity gain with
a tail of about 12 µA, compensated by an 8 × 8 µm MIM capacitor on dump. Static logic makes
enb = !en, e0 = en & r0 and e1 = en & r1.

Each steering gate is redriven inside the pump by its own minimum inverter (0.42/0.84 µm): gu = !up
and gud = !upb drive the PMOS pair, gd = !dnb and gdd = !dn the NMOS pair. The NMOS pair conducts
only in the top 0.4 V or so of its gates' swing, and the PFD's outputs cross that part slowly. When
dn and dnb drove the switches directly, both switches were off together at each edge and ns
sagged. The inverters give each pair mirrored rail-to-rail edges and load the four PFD outputs
equally.

The cell holds 121 transistors (multipliers counted) and a sum of W × L of about 280 µm², plus the
64 µm² MIM capacitor. The internal nets carry estimated wire loads (`cw_*`, 2 fF per fan-out).

## 2. Ports

The subcircuit order is `up upb dn dnb vc icp r0 r1 en vdd vss`.

| port | dir | function |
|---|---|---|
| up, upb | in | UP pulse and its complement, full swing. up = 1 sources Icp into vc. Each drives one minimum inverter. |
| dn, dnb | in | DN pulse and its complement, full swing. dn = 1 sinks Icp from vc. Each drives one minimum inverter. |
| vc | inout | control voltage, window 0.45-1.25 V. Its wire load belongs to the level above. |
| icp | inout | reference current into the port from `bias`, 0.51-1.45 µA over the trim codes at tt (1.17 µA on the pump's own benches). The port is a diode at about 0.7 V. |
| r0, r1 | in | ratio: r1 r0 = 00, 01, 10 give 6, 7, 8 units (N = 24, 28, 32). 11 gives 9 units, not a defined ratio. |
| en | in | 1 pumps. 0 opens every unit's enable switch and leaves vc floating. |
| vdd, vss | inout | 1.8 V ± 5 %. |

## 3. Budgets and measured figures

The following table sets each budget of the architecture against `cp_tb` at commit e319eb9 (run
folder `build/run/cp/final`), with an ideal 1.17 µA into icp. Charges are at N = 32.

| budget | limit | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| Icp at vc 0.85 V, N = 24 / 28 / 32, UP | 7.0 / 8.2 / 9.4 µA | 7.015 / 8.184 / 9.353 | 7.023 / 8.193 / 9.363 | 7.015 / 8.184 / 9.352 | iup_nXX_0v85 |
| Icp at vc 0.85 V, N = 24 / 28 / 32, DN | 7.0 / 8.2 / 9.4 µA | 7.025 / 8.194 / 9.364 | 7.021 / 8.189 / 9.357 | 7.024 / 8.195 / 9.365 | idn_nXX_0v85 |
| UP/DN mismatch over 0.45-1.25 V, worst ratio | ≤ 5 % | 0.35 % | 0.73 % | 0.28 % | mismatch_pct_nXX |
| the same at vdd 1.71 V | ≤ 5 % | 0.30 % | 0.73 % | 0.38 % | mismatch_pct_nXX_1v71 |
| current within its 0.85 V value over the window at 1.71 V, worst | ≤ 10 % | 0.41 % | 0.66 % | 0.26 % | spread_*_pct_nXX_1v71 |
| charge per edge, vc 0.45-1.25 V | ≤ 5 fC | 0.58 fC | 0.95 fC | 0.51 fC | q_edge_max_fc |
| charge a period at zero phase error, vc 0.65-1.05 V, largest magnitude | ≤ 0.1 fC | 0.052 fC | 0.080 fC | 0.037 fC | q0_max_fc |
| en = 0: leakage into vc, 0.45-1.25 V | high impedance | 26 pA | 0.62 nA | 24 pA | leak_en0_pa |
| supply current at rest, en = 1, N = 32 | part of 0.5 mW | 35.9 µA | 36.1 µA | 35.9 µA | idd_ua |

With the `bias` cell of e319eb9 driving icp (`fit_misc_tb` at e319eb9, run folders
`build/run/cp/misc_*`), before its pump DAC, Icp was 7.02 / 8.19 / 9.35 µA at tt, 7.17 / 8.36 /
9.55 µA at ss and 7.23 / 8.44 / 9.64 µA at ff, and
(dn − up)/up at N = 32 is 0.12 %, −0.07 % and 0.13 %. The four inverters add no static current and
about 2 µW of switching at 31.25 MHz (estimate from their loads, not simulated).

The charge a period at zero phase error (q0) is read on five pumps, each on its own PFD whose ref
and fb come aligned through two kit inverters, with vc on Cp (`cp_mim`). q0 is the integral of the
pump's current into vc over three reference periods, divided by three. Positive q0 is charge into
vc. The static phase error it causes at 9.4 µA is q0 / Icp, 10.6 ps for every 0.1 fC. The next
table gives q0 and that error at each level (cp_tb, e319eb9, `build/run/cp/final`).

| vc | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| 0.45 V | 0.076 fC, 8.1 ps | 0.121 fC, 12.9 ps | −0.003 fC, −0.3 ps |
| 0.65 V | 0.007 fC, 0.8 ps | 0.040 fC, 4.3 ps | −0.037 fC, −4.0 ps |
| 0.85 V | 0.045 fC, 4.8 ps | 0.080 fC, 8.5 ps | −0.028 fC, −3.0 ps |
| 1.05 V | 0.052 fC, 5.5 ps | 0.055 fC, 5.9 ps | 0.003 fC, 0.3 ps |
| 1.25 V | −0.013 fC, −1.4 ps | −0.291 fC, −30.9 ps | −0.052 fC, −5.6 ps |

The loops lock at 0.79-0.97 V, inside the 0.65-1.05 V of the budget. At ss the UP current loses
charge in the pulse above vc ≈ 1.1 V, where its cascodes leave saturation, which gives the
−0.29 fC at 1.25 V. The same bench on the previous schematic (commit 24db053, the gates driven
straight from the PFD and MPCG at L = 4 µm, run folder `build/run/cp/old`) gave the figures of the
next table.

| vc | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| 0.65 V | 0.163 fC, 17.3 ps | 0.116 fC, 12.4 ps | 0.264 fC, 28.1 ps |
| 0.85 V | 0.426 fC, 45.3 ps | 0.325 fC, 34.6 ps | 0.470 fC, 50.0 ps |
| 1.05 V | 0.537 fC, 57.2 ps | 0.171 fC, 18.2 ps | 0.641 fC, 68.2 ps |

Other transient figures of cp_tb at e319eb9 are listed in the following table.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| PFD pulse at vc 0.85 V (pfd_pulse_ps) | 384.8 ps | 492.5 ps | 301.1 ps |
| charge across the rising / falling edge at 0.85 V (q_on_fc_0v85, q_off_fc_0v85) | −0.045 / 0.090 fC | −0.251 / 0.331 fC | −0.026 / 0.002 fC |
| vc ripple in a period on Cp (ripple_pp_mv) | 0.58 mV | 0.73 mV | 0.58 mV |
| en = 0 with the pulses running, charge a period (q_cycle_en0_fc) | 0.34 fC | 0.43 fC | 0.29 fC |
| charge into vc when en falls (q_en_off_fc) | 0.35 fC | 0.46 fC | 0.29 fC |

What these figures do not cover: device mismatch (no Monte Carlo run was made, and 1 ps of width
difference between the UP and DN steering is 0.0094 fC), the pump's noise, and extracted parasitics
beyond the `cw_*` estimates.

## 4. Benches and their cost

`cp_tb` runs DC sweeps of vc for each ratio at the corner's supply and at 1.71 V, the en = 0
leakage, one 330 ns transient of the five pumps and an operating point. It runs alone at tt and,
with the header swapped, at ss and ff (`benches/blocks/misc_corners.sh cp`). `fit_cp_tb` is the
model's short deck: three pumps at vc 0.65, 0.85 and 1.05 V on their own PFDs, N = 32, 136 ns, and
it prints `q0_fc_0v65`, `q0_fc_0v85`, `q0_fc_1v05` (the same definition over two periods) and
`pfd_on_ps`, the mean width of up and dn at half supply. It runs through `model/spicerun.py`, which
swaps its kit and netlist includes for the corner's.

Both use gear integration with a 5 ps largest step. At that step q0 is within 0.005 fC of a 2 ps
run, while a deck of the previous pump gave anything from 0.25 to 0.45 fC at 0.85 V with 40 ps
steps (trap or gear, `build/run/cp/diag_*`).

The measured costs at e319eb9, in seconds of one core, are given in the following table (cp_tb at
tt and ss side by side, ff beside the fit runs).

| bench | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| cp_tb | 110 s | 111 s | 113 s |
| fit_cp_tb | 15 s | 14 s | 15 s |

The figures of fit_cp_tb at e319eb9 (run folders `build/run/cp/final/fit_*`) are given next.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| q0_fc_0v65 | 0.008 fC | 0.041 fC | −0.037 fC |
| q0_fc_0v85 | 0.045 fC | 0.081 fC | −0.029 fC |
| q0_fc_1v05 | 0.052 fC | 0.056 fC | 0.007 fC |
| pfd_on_ps | 384.7 ps | 492.6 ps | 301.1 ps |

## 5. In the loop

The whole transistor loop at tt (`signoff sim signoff/friar_clock.toml lock --corner tt_27C_1v80`,
1.55 µs from a preset band with a 2 ns start error) ran once at e319eb9, in 171 s of one core. The
following table sets its figures against the README's, from the clean-clone CI run of d1a7a8a.

| figure | README (d1a7a8a) | e319eb9 |
|---|---|---|
| freq_error_ppm | 312.6 ppm | 259.8 ppm |
| spe_before_trim_ps | 4005 ps | 4063.6 ps |
| power_mw | 7.58 mW | 7.584 mW |
| vc_lock | not listed | 0.923 V |

The lock bench runs no trim search, so its phase error is mostly the sensing circuit's V_eq against
vc_lock. The pump's q0 at 0.92 V fell by about 0.42 fC (45 ps at 9.4 µA), and the before-trim error
moved by 59 ps.

## 6. Notes for the level above

- up/upb and dn/dnb must be complementary full-swing pairs. Each of the four now sees one minimum
  inverter, so up and dn load the PFD equally (their widths agree to 0.01 ps in fit_cp_tb).
- en = 0 stops both sources, but the steering switches still move about 0.3 fC a period while up
  and dn toggle. The PFD is held in reset while en = 0.
- The dump buffer stays on with en = 0 (about 24 µA) as long as icp carries current.
- The drawn cell `layout/cp_ssc.tcl` holds the previous pump: no gate inverters, the switch gates on
  the PFD nets and MPCG at L = 4 µm. It must take the eight inverter devices, the four gate nets
  and the new MPCG before its LVS can match this schematic.

## 7. Failures met

1. The previous note gave the zero-offset charge as 0.33 fC and "35 fs". Cause: a unit slip
   (0.33 fC / 9.4 µA is 35 ps) and a charge read from vc samples with 50 ps steps, which converge
   slowly: the same pump read 0.43 fC at 0.85 V with 2-5 ps steps. Fix: q0 is the integral of the
   pump's current over whole periods with 5 ps steps, checked against 2 ps.
2. Driven straight from the PFD the pump left 0.12-0.64 fC a period over 0.65-1.05 V at the three
   corners (section 3). Cause: the shape of dn and dnb. With the PFD's waveforms replayed as
   sources at tt, its own dn and dnb with ideal 100 ps ramps on up and upb gave up to 0.52 fC,
   while ideal ramps on dn and dnb with its up and upb gave at most 0.16 fC (`build/run/cp/var_base`).
   Resizing the switches shifted the figures but kept their rise with vc: the worst over
   0.65-1.05 V at tt stayed at 0.44-0.61 fC with DN switches of 1 or 2 µm, UP switches of 0.5 or
   2 µm, or lvt DN switches (`build/run/cp/var_*`). Fix: one minimum inverter per steering gate.
3. With the inverters alone, q0 at ss fell to −0.145 fC at vc 1.05 V (`build/run/cp/var_d0`).
   Cause: the UP cascodes left saturation above ps ≈ 1.08 V (vc ≈ 0.95 V), while their sources
   held 0.46 V where about 0.2 V is enough. Fix: MPCG from L = 4 to 2 µm (vcp 0.25 → 0.44 V at ss),
   which keeps the cascodes saturated up to vc ≈ 1.1 V and gives 0.055 fC at 1.05 V.
4. `pfd_on_ps` first came with two stray figures: ngspice prints each `meas ... when` result as
   `name = value`, which `spicerun` reads as a figure. Fix: one `trig ... targ` measurement per
   width, whose printed line carries more than a number.
5. Earlier cut: `pfet_01v8_lvt` has no model under L = 0.35 µm ("could not find a valid
   modelname"), so the lvt PMOS switches use L = 0.35 µm.
6. Earlier cut: with the UP enable switches between cascode and ps, en = 0 leaked 23 nA (tt) and
   200 nA (ss) into vc. The enable switch now sits between source and cascode, regular Vt,
   L = 0.5 µm.
7. Earlier cut: the NMOS-input OTA with a regular-Vt PMOS load lost its input's saturation above
   vc 1.05 V. Its load is lvt and its inputs L = 1 µm.

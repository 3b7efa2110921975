# bias: beta-multiplier reference with start-up

Schematic `xschem/bias.sch` (symbol `xschem/bias.sym`), bench `benches/blocks/bias_tb.sp`. Schematic only
(no layout, no extraction).

## Ports (subcircuit order)

`en icp issc ibias t5 t6 t7 t8 t9 vdd vss`

| port | dir | meaning and levels |
|---|---|---|
| en | in | 1 runs the reference; 0 shuts it down (every output carries no current: 0.03 nA at tt, 0.9 nA at ss). Full-swing logic. |
| icp | out | 31.1 nA × (16 + c) sourced into the charge pump's diode, c = t9..t5 (0.995 uA at code 512, 0.51-1.45 uA over the codes at tt); one pump unit, the pump makes 6 + ratio units. |
| t5..t9 | in | the trim code's top five bits, the same nets as the sensing circuit's coarse DAC. Static full-swing logic. |
| issc | out | 2.84 uA sourced into the sensing circuit's diode (one unit at mid trim). |
| ibias | out | 10 uA sourced into a comparator diode. |
| vdd, vss | inout | supply, 1.8 V +-5 %. |

The outputs are degenerated lvt PMOS sources (L = 4 um, 0.45 V on the source resistor at tt, no
cascode) for a consumer port at 0.5-0.8 V; from 0.5 to 0.8 V the current moves 1.1 % at most
(comp_pct, ss). Above about 0.85 V at vdd 1.71 V the output device leaves saturation (not
characterised).

## Circuit

- Core (unchanged): NMOS MN1 (diode, 2/2 um) and MN2 (4 copies, source on R1), PMOS mirror MP1/MP2
  (4 units of 2/4 um each). R1 is a `res_high_po_0p69`, 36.5 um long (about 17 kOhm at tt), which
  sets about 5 uA per branch; vn = 0.76 V. The core's gate line vp no longer feeds the outputs: it
  drives only the start-up pull-down MS, the shut-down switch MPSD and two small current legs
  (Ix and the timer).
- Diode branch: MN3 (2 copies of MN1) draws 10 uA from an lvt PMOS diode MPD (8 x 2/4 um, own well)
  with a source resistor RD (`res_high_po_0p35`, 45.7 um, about 47 kOhm: 0.45 V at tt). Its gate
  node is vpd (0.57 V tt, 0.44 V ss, 0.70 V ff). The kit's regular pfet needs about 1.27 V of Vsg
  at this density, which leaves no room for degeneration at 1.71 V; the lvt device needs 0.78 V.
- Filter vpd -> vpf: two NMOS 0.42/8 um in series (MR0, MR1) in weak inversion form a
  pseudo-resistor; their gate x sits one MNX Vgs above vpd, MNX (16/0.5 um, W/L 32) carrying
  Ix of about 0.1 uA from two 0.42/8 um PMOS on vp. Each MR device has the current density of MNX
  divided by about 600, so its channel is 33 MOhm at tt, 71 MOhm at ss, 16 MOhm at ff (gds from the
  operating point). CF, a PMOS gate capacitor of 4 x 8/8 um (about 2.1 pF, inverted, to vdd),
  with the output gates (about 0.8 pF) sets the corner at about 0.8 kHz (tt), 0.4 kHz (ss),
  1.7 kHz (ff). vpf - vpd at the operating point: -0.03 mV tt, -1.9 mV ss (junction leakage of
  the pseudo-resistor's diffusions at 125 C), -0.03 mV ff.
- Start-up bypass: MBY (NMOS 0.42/0.15) shorts vpd to vpf while tb is high, and MBY2 (the same)
  shorts the pseudo-resistor's middle node ra1 to vpd. The timer: two 0.42/8 um PMOS on vp charge
  CT (NMOS gate, 4/4 um, about 0.13 pF) at about 0.1 uA once the core runs; three inverters (MTN/MTP
  to tb0, MT2N/MT2P to t2, MT3N/MT3P to tb) make tb = not t with an edge of a few ns, so the bypass
  opens 0.52-0.98 us after the supply ramp starts (t crosses MTN/MTP's threshold, about 0.8 V).
  en = 0 discharges t (MTR), so the bypass is on for the next start. MBYP (PMOS, gate t) passes vdd
  to vpf while en = 0; in operation its gate is high and it is deep off.
- Start-up replica (k = 2): while tbh is high, a copy of the diode branch at twice its current
  drives vpd and, through MBY, CF and the output gates, so that they settle with about a third of
  the diode's impedance (1/gm + RD, about 55 kOhm at tt, with about 3.4 pF). MPDR (16 x 2/4 um
  lvt, own well) is a diode on its own node dra with RDR0 || RDR1 (two copies of RD: the kit's
  resistor subcircuit ignores mult); MN3R (4 copies of 2/2 um) sinks twice MN3's current, its gate
  gr taken from vn through MSB; MPXC0/MPXC1 (two copies of the Ix pair) return the replica's share
  of Ix into dra, so MPD and MPDR run at one current density; MSA joins dra to vpd. Same geometry
  and density give dra = vpd without an offset, so MSA carries almost nothing once settled and its
  opening does not move vpd. tbh comes from a high-threshold inverter on t (MTHN 0.42/1 um,
  MTHP 2/0.15 um, about 1.1 V): the replica leaves 0.14-0.19 us after the bypass has opened.
  Then th (MTH2N, and MTH2P 0.42/4 um, slow) closes MSBD after MSB has opened, gr falls, and the
  replica carries no current; dra floats near vdd. In operation the replica's devices are off
  (no current) and none touches vpf; its only trace at the operating point is the junction
  leakage of MBY2 on ra1 (see the budget table).
- Outputs: lvt PMOS on vpf, each with its own source resistor at the diode's 0.45 V drop (same
  current density as MPD, each in its own well): MOI 1.546/4 um with RSI 475.5 um (0.46 MOhm),
  0.995 uA into the pump DAC; issc MOS 4.674/4 um with RSS 156.5 um (0.16 MOhm); ibias MOB
  8 x 2.052/4 um with RSB 44.7 um.
  Widths and lengths were set from the tt run so the currents land on their nominal values (the
  ratio is also trimmed for Ix, which MNX returns into vpd: 1 % of the diode current).
- Pump DAC: MOI's current enters MNR, a diode of 16 NMOS units (0.5/4 um, 62 nA each). Sixteen
  units (MNF) and the binary groups MNB5..MNB9 (1, 2, 4, 8 and 16 units, each behind a minimum
  switch MSW5..MSW9 on its trim bit) sink into gp, an lvt PMOS diode MPS (2 x 2/8 um), and MPO
  (one 2/8 um unit) sources half of that into icp: icp = 31.1 nA x (16 + t9..t5). The law is the
  sensing circuit's coarse DAC (half fixed, t9..t5 binary), so Icp/Issc holds within one coarse
  step of 32 codes. en = 0 pulls ir low (MSDN) and gp to vdd (MSDP). The units sit at L = 4 um and
  the PMOS pair at L = 8 um: with 2 and 4 um, DIBL put icp 9 % above its diode's copy and its
  supply sensitivity at 7.3 % (doc/failures.md, "Loop gain at ff, 125 C").
- Start-up and shut-down of the core as before (weak pull-up MSP1/MSP2, sense MSN, kick MS,
  MPSD/MNSD with en = 0). en = 0 also pulls vpd to vdd (MPDSD) and, through MBYP, vpf.
- Estimated wire loads (cw_*) on vp, vn, st, enb, vpd, vpf, t, tb, on the start-up nets dra,
  tbh, tb0, t2, gr, and on the DAC's ir, gp and d5..d9.

Total supply current about 37 uA at tt (the core 10 uA, the diode branch 10 uA, the 13.8 uA of
outputs, the DAC's 3 uA at code 512 (MOI's 1 uA into MNR and the 2 uA sum into gp), start-up
pull-up and Ix; the start-up replica carries
current only until tbh falls).
Area: sum of W x L of the devices 1,200 um2 (MOS and gate capacitors 890 um2, poly resistors
310 um2); the pump DAC adds 203 um2 of it (the NMOS units 126 um2, MPS and MPO 48 um2, RSI's
longer body 30 um2), the gate capacitors CF and CT are 272 um2, the start-up replica and its
switches 192 um2 (MPDR
128 um2, RDR0/RDR1 32 um2, MN3R 16 um2, MPXC0/MPXC1 13.4 um2, the rest under 3 um2); before it the
cell was 805 um2, the first cut about 210 um2. Drawn, with the resistors' serpentines and the
replica's own well, expect about twice that. No layout yet.

Why this shape: the sensing circuit copies issc into its 22 uA source at N = 32 (times about 8),
and half of that source's noise reaches Cp all the time, so issc's noise current acts like pump
noise (phase 2 pi i / Icp in band). The first cut's issc came straight from the beta multiplier's
gate line: its small devices and the positive-feedback loop gave about 68 pA/rtHz at 10 kHz and
16 pA/rtHz at 1 MHz (as seen at the sensing circuit's Cx node), 50 ps rms in the budget. Now the
core's noise and the diode branch's are low-passed at vpf (under 2 kHz); what remains in band is
the output device's own noise, which the source resistor divides by (1 + gm RS)^2, about 16
(MOS: gm 18 uS at tt, RSS 0.16 MOhm), and RS's own thermal noise, about 4kT/RS: with 0.45 V on
RSS that is near the floor for 2.84 uA with 0.9 V of headroom at 1.71 V.

Why icp follows the trim: the beta multiplier's current goes as 1/R1² and rises with temperature,
so every output moves +49.6 % at ff_125C_1v71 and -33.6 % at ss_m40C_1v71 (icp_err_pct, bias_tb
at bca08c2). With the pump on such a current the loop gain Icp·Kv/Cp was 1.8-2.2 times its tt
value fast and hot, where the sensing circuit's damping, set by capacitors, stays put. Every
resistor of the kit moves low at the low corner, so no mix of resistors in R1 brings the fast,
hot and low case under the slow, hot and high one, which the jitter row needs to keep its pump
current. The trim measures this spread already: it sets Issc = (V_eq - vx0)·f·Cx/2, whatever
R1 is. icp takes the trim's top bits with the sensing circuit's own law, so after trim Icp follows
Cx·f and its ratio to Cp is a ratio of MIM capacitors. Before the trim (code 512) icp is the
beta multiplier's, as before. A smaller fixed part (six units) would give the slow corner's high
codes more pump current for its jitter, but it moved the model's trim search at ss, N = 32, to
within half a reference period of its start, where the search fails (doc/failures.md).

## Budgets against measured figures

Runs: `benches/blocks/bias_tb.sp` through `model/spicerun.py` with `SIGNOFF_CORNER` set to each
corner, on `make netlists` of `xschem/bias.sch` at commit bca08c2 (the pump DAC):
`SIGNOFF_CORNER=C python3 -c "import sys; sys.path.insert(0,'model'); import spicerun;
print(spicerun.run_deck('benches/blocks/bias_tb.sp','build/run/biasdac/C'))"`. Each output
sources into a diode-connected nfet (icp 1/2 um, issc 2/2 um, ibias 8/2 um); comp_pct from a copy
whose ports are forced to 0.5 V, then 0.8 V. The trim bits are at code 512 but in the DAC rows.

| quantity | budget | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | figure |
|---|---|---|---|---|---|
| icp at code 512 | 0.995 uA nominal | 0.9975 uA (+0.25 %) | 1.008 uA (+1.3 %) | 1.045 uA (+5.0 %) | icp_ua, icp_err_pct |
| issc | 2.84 uA nominal | 2.841 uA (+0.02 %) | 2.919 uA (+2.8 %) | 2.910 uA (+2.4 %) | issc_ua, issc_err_pct |
| ibias | 10 uA nominal | 10.01 uA (+0.05 %) | 10.23 uA (+2.3 %) | 10.30 uA (+3.0 %) | ibias_ua, ibias_err_pct |
| icp at t9..t5 = 0 and 31 | (printed) | 0.507 / 1.453 uA | 0.513 / 1.469 uA | 0.531 / 1.522 uA | icp_c00_ua, icp_c31_ua |
| their ratio | 47/16 = 2.94 by design | 2.864 | 2.863 | 2.864 | icp_dac_ratio |
| a bit's weight against 2^k sixteenths of code 0, worst | (printed) | 3.4 % | 3.5 % | 3.4 % | icp_bit_err_pct |
| consumer port voltage icp / issc / ibias | 0.5-0.8 V | 0.69 / 0.71 / 0.69 V | 0.66 / 0.69 / 0.66 V | 0.71 / 0.73 / 0.71 V | v_icp, v_issc, v_ibias |
| output change, port 0.5 -> 0.8 V (largest of three) | (printed) | 0.29 % | 1.08 % | 0.31 % | comp_pct |
| start-up from VDD ramp (0 -> vdd in 20 ns, en tied to VDD), to within 2 % of final | <= 1 us | 0.51 us | 0.61 us | 0.44 us | t_start_vdd_us |
| start-up from en rising, VDD up | <= 1 us | 0.51 us | 0.60 us | 0.44 us | t_start_en_us |
| bypass opens, from the VDD ramp's start / from the en edge | (printed) | 0.68 / 0.72 us | 0.99 / 1.05 us | 0.52 / 0.56 us | t_bypass_vdd_us, t_bypass_en_us |
| vpf - operating point at the opening, from VDD / from en | (printed) | 0.10 / 0.08 mV | 2.33 / 2.33 mV | 0.15 / 0.09 mV | vpf_err_open_vdd_mv, vpf_err_open_en_mv |
| largest vpf - operating point, opening to 3 us, from VDD / from en | (printed) | 0.17 / 0.14 mV | 2.32 / 2.32 mV | 0.24 / 0.18 mV | vpf_err_max_vdd_mv, vpf_err_max_en_mv |
| largest issc error over the same time, from VDD / from en | (printed) | 0.027 / 0.030 % | 0.35 / 0.35 % | 0.045 / 0.033 % | issc_err_max_vdd_pct, issc_err_max_en_pct |
| power, whole cell including outputs | < 100 uW | 67.4 uW | 65.1 uW | 73.3 uW | power_uw |
| icp change from vdd 1.71 to 1.89 V | (printed) | 5.4 % | 4.8 % | 6.1 % | icp_vdd_pct |
| largest output current with en = 0 | none | 0.031 nA | 0.88 nA | 0.014 nA | ioff_na |
| supply current with en = 0 | (printed) | 0.41 nA | 7.3 nA | 0.18 nA | idd_off_na |

Every row with a budget is met at the three corners. The start-up time counts from the start of
the VDD ramp (or of the en edge) to the last moment any output is more than 2 % from its value at
1.95 us after it; icp is now the last to settle (0.33 / 0.25 / 0.30 us before the DAC, whose 63
gates on ir MOI charges). The bypass opens after that. The DAC compresses its top codes by 2.5 %
against the ideal 47/16 (gp falls as its current grows); the fit reads icp at codes 0, 512 and
1023 and the model takes a quadratic through them.

### Start-up: vpf when the bypass opens

The start-up rows above are the bench's (section 4, gear, reltol 1e-4: the default 1e-3 moves vpf
by 0.2 mV). vpf's error is against the operating point of the same cell at the same vdd. Before
the replica (netlist of commit 520a7d8, the same bench and corners) the bypass opened at the same
times (0.68 / 0.70, 1.00 / 1.02, 0.53 / 0.54 us) but vpf froze 2.80 / 2.97 mV (tt), 3.60 / 3.20 mV
(ss) and 1.15 / 2.11 mV (ff) off, 3.26 / 3.36, 3.96 / 3.57 and 1.68 / 2.43 mV at worst by 3 us
(issc 0.53-0.55 % off at tt, 0.48-0.54 % at ss, 0.31-0.45 % at ff), and it comes back only with the
filter's time constant (0.1-0.4 ms). Now vpf is within 0.24 mV at tt and ff, and issc within
0.05 %.

In operation the replica is off: the three output currents moved +0.003 % at tt and ff and
+0.07 % at ss against the netlist without it (the same runs; at ss the junction leakage of MBY2's
diffusion on ra1 lowers vpf by 0.5 mV), power by under 0.01 uW; the supply current with
en = 0 rose from 0.08 / 1.9 / 0.06 nA to 0.35 / 6.9 / 0.12 nA (MN3R's leakage). CF, the
pseudo-resistor and the output devices are unchanged.

What is left:
- ss_125C_1v71: 2.3 mV (issc 0.35 %) is the operating point's own offset, not a start-up error.
  At 125 C junction leakage of the pseudo-resistor's diffusions sets vpf 2.45 mV below vpd at the
  operating point (the leakage times the 140 MOhm of MR0/MR1); the bypass can only copy vpd, and
  the offset then builds up with the filter's time constant (0.4 ms at ss). Within the bypass,
  vpf sits 0.15 mV under vpd's operating point, as at tt. Closing it needs a different operating
  point (less leakage on vpf and ra1), which moves the ss currents by about 0.4 %.
- About -0.15 mV (tt, ss) and -0.2 mV (ff) is MBY's and MBY2's charge as tb falls; a dummy
  on vpf did not help (see doc/failures.md, "Bias start-up").
- The bypass opens no earlier than before: 0.98 us after the ramp at ss (0.45 us was the aim).
  The replica settles vpd and CF to 0.02 mV about 0.6 us after the ramp's start at tt, 0.5 us at
  ff and 0.75 us at ss (the transients above), but
  the timer's corner spread runs the other way (ff needs its 0.52 us as it is), and the core's own
  settling, slowed by MN3R's gates on vn, sets the floor: vn must be within about 0.02 mV (vpd
  moves about 6 mV per mV of vn). A shorter timer needs a faster core start.
- Not run: mismatch. The replica's match to MPD/MN3 is systematic only here; a random current
  mismatch of 0.1 % between them moves vpd under the bypass, and so vpf, by about 0.4 mV
  (k/(1 + k) of 0.55 V per 100 %). Nor the four crossings, slow VDD ramps, or the loop benches
  with an earlier release.

At the four crossings (the same deck and netlist, `SIGNOFF_CORNER` = ss_m40C_1v71 /
ff_125C_1v71 / ss_125C_1v71_rclo / ff_m40C_1v89_rchi): issc -32.0 / +48.4 / +55.3 / -34.2 %,
icp and ibias within 2 points of it, as in the first cut (doc/crossings.md, entry 1: the currents
follow R1's corner); t_start_vdd_us 0.55 / 0.50 / 0.50 / 0.34, t_start_en_us 0.51 / 0.42 / 0.43 /
0.30; comp_pct 0.27 / 4.58 / 3.54 / 0.22 % (at +50 % current the 0.8 V port leaves the output
device little Vsd); ioff_na 0.01 / 21.0 / 0.88 / 0.01 nA (the lvt outputs leak at ff 125 C with
en = 0); power 40 / 89 / 94 / 44 uW. Those figures are of commit 780af72. With the pump DAC
(bca08c2), at ss_m40C_1v71 and ff_125C_1v71: icp at code 512 -33.6 / +49.6 %, t_start_vdd_us
0.76 / 0.43, t_start_en_us 0.77 / 0.43, icp_vdd_pct 6.8 / 5.3 %, comp_pct 0.40 / 4.57 %; the other
two crossings were not run again.

icp's supply sensitivity rose from about 2 % to 3.5 % with the source resistors, which make the
outputs follow vdd - vpf where the first cut's long-L devices followed only their Vsd, and to
4.8-6.1 % with the DAC, whose MPO sees the supply's change on its Vsd.

### Noise (the jitter row)

`SIGNOFF_CORNER=C SIGNOFF_NETLIST=<ring, div4_tspc, outbuf, cp, ssc from build/netlists and this
bias> python3 model/noise.py --fn 1.0e6 --zeta 0.6 --rundir build/run/bias/noise_C`, N = 32,
10 kHz-15 MHz at 1 GHz, ps rms:

| source | ss_125C_1v71, first cut | ss_125C_1v71 | tt_27C_1v80, first cut | tt_27C_1v80 |
|---|---|---|---|---|
| bias cell (jitter_bias_ps) | 49.9 | 4.45 | 51.7 | 5.52 |
| sensing circuit (jitter_ssc_ps) | 7.5 | 7.22 | 7.05 | 7.03 |
| pump (jitter_pump_ps) | 3.2 | 3.19 | 2.78 | 2.78 |
| ring (jitter_ring_ps) | 4.9 | 4.89 | (not run) | 4.70 |
| total (jitter_ps) | 50.8 | 10.30 | (not run) | 10.48 |

(The first cut's ss row is the budget's own figure; its tt bias, ssc and pump figures come from
the loop sources alone, `loop_noise_tb.sp` through `model/noise.py`'s loop_sources, with the first
cut's netlist.) What is left of the bias cell's share at tt, by device (loop sources alone): RSS
4.4 ps, MOS 2.5 ps, the core's MN1 2.2 ps (its 1/f, under the filter's skirt at 10 kHz), MR0/MR1
0.9 ps each; at ss RSS 3.8 ps, MOS 2.0 ps, MN1 1.1 ps. icp's share (pump path) is 0.2 ps or less.

The kit's `res_xhigh_po` resistors are noiseless in ngspice's .noise (their body is a
voltage-dependent behavioural resistor; only the heads make noise), so the source resistors are
`res_high_po`, whose body is a plain model resistor: the 4kT/R above is in the figures.

With the start-up replica (commit 780af72, `make netlists`; `SIGNOFF_CORNER=ss_125C_1v71 python3
model/noise.py --fn 1.0e6 --zeta 0.6 --rundir build/run/bias_s3/noise_ss`, the other cells from
build/netlists): jitter_bias_ps 4.45 (4.449), jitter_ssc_ps 7.21, jitter_pump_ps 3.19,
jitter_ring_ps 4.88, jitter_ps 10.29 at ss: the replica, off in operation, leaves the noise as it
was. tt was not rerun.

Not run: ff noise, Monte Carlo mismatch of the output devices and resistors, a temperature sweep,
the sf/fs corners, slow VDD ramps (only the 100 ns ramp), the whole loop with this cell.

## Benches and their cost

`benches/blocks/bias_tb.sp`. en comes from a small logic buffer, two kit inverters (0.42/0.84 um,
then 0.84/1.68 um) on their own supply (design review F5); in the start-up copy s2 the buffer sits
on that copy's supply; copy s1 keeps en tied to its ramping VDD; the compliance copy has its own
supply. A failed start-up measurement leaves 1e6 us.

Cost, one thread, per corner: 11 s at tt_27C_1v80, 12 s at ss_125C_1v71, 12 s at ff_m40C_1v89
(user time of ngspice alone, the noise budget run beside it; the start-up transient now runs 5 us
at reltol 1e-4). The noise budget's loop sources
(`loop_noise_tb.sp`) cost about 5 s as before; the whole `model/noise.py` run 5-6 min per corner,
set by the ring.

## For the level above (pll_core and the loop benches)

- Each consumer must present a diode-connected NMOS (or equivalent) at 0.5-0.8 V; an open output
  pulls its node to vdd and carries no current.
- en: active high; with en = 0 all outputs are off, so the pump (and its dump buffer) and the
  sensing circuit carry no current either. en must rise only after VDD is within its range
  (1.71-1.89 V), because with en held high through a slow supply ramp the currents were seen not
  to start. Allow 0.8 us after en rises before relying on the currents (the sequencer's bias wait
  of 32 reference periods is 1.02 us). The
  filter is bypassed for the first 0.52-0.98 us after the supply ramp (0.56-1.05 us after en; its
  noise is then the first cut's); the loop locks later than that. When it opens, vpf is within
  0.24 mV of its operating point at tt and ff (issc within 0.05 %): a bench need not wait for a
  start-up offset to trim away. At ss vpf keeps the operating point's own leakage offset, 2.3 mV
  (issc 0.35 % under its operating-point value for about 0.4 ms; see "Start-up: vpf when the
  bypass opens").
- The currents track each other (one vpf line); their absolute value moves +5.0 % at most over
  the three corners in these runs. icp also follows t9..t5: drive them from the same trim nets as
  the sensing circuit, and expect the pump current to change with the code (0.51-1.45 uA at tt).
- Do not load vpd, vpf or x (internal): the pseudo-resistor is tens of MOhm.

## Failures met in the low-noise redesign

See doc/failures.md, section "Bias noise"; for the start-up replica, section "Bias start-up".

## Failures met in the first cut (core and start-up)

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

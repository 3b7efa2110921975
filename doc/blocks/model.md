# model: the fit, the loop equations and the `model` command bench

Files: `model/fit.py` (the fit), `model/loop.py` (architecture.md's loop equations),
`model/bench.py` (the `model` and `loop` command benches), the fit decks
`benches/blocks/fit_ring_tb.sp`, `fit_ssc_tb.sp`, `fit_detect_tb.sp`, `fit_misc_tb.sp`,
`fit_cp_tb.sp`, `fit_dac_tb.sp`.
The parameter file's format and its keys are in `model/README.md`; the extra keys the fit writes are
listed below.

## What is fitted from which deck

Every deck runs through `model/spicerun.py`: under signoff with `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, alone with `build/kit/$SIGNOFF_CORNER.spice` and `build/netlists/`. Every clock
enters through two kit inverters from an ideal source (F5); analog levels (vc, band bits, trim bits)
are sources. The pump and the sensing circuit are fed by the bias cell itself, so the bias cell's
corner spread is in their currents.

| deck | circuit | keys |
|---|---|---|
| `fit_ring_tb` | ring; ck loaded by div4_tspc (running) and outbuf into 0.5 pF of kit MIM (F4); 16 bands × vc 0.75 / 0.85 / 0.95 V, mean period over rises 5-13 | `f085_k`, `kv_k` = (f095 − f075)/0.2, `kv2_k` = (f095 + f075 − 2 f085)/0.02 |
| `fit_ssc_tb` | ssc fed by bias, clocked by div4_tspc's own ck4/ck2 (the div4_tspc driven at N·fref through the chain; two kit inverters on ck4 as the inputs of div678 and div4_mon); vc forced at two levels 60 mV apart about a guess of V_eq (the code before plus 0.7 V over the range; measured again around V_eq when it falls outside), each read over whole ck4 periods after the mirror has settled; mean current into vc over whole periods; the operating point from starting guesses of the mirror's source nodes (.nodeset), held only where the first solution is spurious | `ssc_veq_N_C` (zero crossing), `ssc_g0_N_C` = (i_lo − i_hi)/ΔV, N = 24/28/32, C = 0/256/512/768/1023 |
| `fit_misc_tb` | operating points: cp fed by bias with up (or dn) held on, vc at 0.85 V; ssc fed by bias in its charging state with x held at 0.85 V; vcset on cp_mim with set high; 1 µA for 10 ns into cp_mim | `icp_N` at codes 0, 512 and 1023 (`icp_N_0`, `icp_N`, `icp_N_1023`: the bias cell's pump DAC on t9..t5), `icp_mismatch` (N = 32), `ssc_i_N`, `ssc_lsb`, `vset_v`, `cp`, and `issc_bias_a` (the bias cell's output into the sensing circuit, fit_dac_tb's reference) |
| `fit_cp_tb` | pfd and cp (reference current from a source), ref and fb aligned through kit inverters, vc on Cp from 0.65 / 0.85 / 1.05 V; the integral of the pump's current over whole reference periods | `cp_q0_065`, `cp_q0_085`, `cp_q0_105` (C a period at zero phase error) |
| `fit_dac_tb` | ssc in its charging state, x held at 0.85 V, Issc from a source set to the bias cell's output; a DC sweep of all 1024 codes at N = 32 in four decks of 256 | `dac_issc_C` for C = 0..1023, `dac_dnl_max` |
| `fit_detect_tb` | pfd with ref and fb aligned (pulse widths at VDD/2, periods 2-4); bbpd with fb sliding 4 ps a period from 40 ps early to 40 ps late (bb read 12 ns after each edge); two vcmon copies on vc ramps of 6 mV a period through each threshold | `pfd_on_s`, `bb_offset_s` (± 2 ps), `vcmon_lo`, `vcmon_hi` (± 3 mV) |

`ssc_cx` and `ssc_vx0` are the least-squares line V_eq = Issc(N, C)·2/f_N/Cx + vx0 over the nine
V_eq points (Issc from `fit_misc_tb`); its rms residual is `ssc_fit_rms_v` (16 mV tt, 20 mV ss).
The line misses the measured V_eq(code) by tens of mV at the codes between, which is more than the
±8 LSB (≈ 6 mV) window that run A searches, so `model/loop.py` takes V_eq(code) and G0(code) as a
quadratic through the three measured codes nearest the code, of five per ratio (`ssc_veq_N_C`,
`ssc_g0_N_C`), and uses the line only when those keys are absent. The real-number models read the
README keys only.

Two faults of the earlier V_eq points (three codes, fixed levels 0.35 / 0.75 / 1.05 V and 0.2 V
above, the mirror's source nodes held at vdd − 0.1 V through the operating point) put the model's
code at ss, N = 32, on 1023, the trim's end, where the transistor loops lock near 947: the held
nodes left the mirror's gate line about 10 mV off its switching level, so the current crept for
100 ns with a 25 ns time constant while the deck read periods 2-3 (V_eq about 20 mV low at codes
768 and 1023 at ss); and the top code's zero crossing was extrapolated from 1.05-1.25 V. G0(code)
also has a hump of about 10 % near code 800 (tt, N = 32: 12.96 µS at 512, 14.1 at 700, 14.4 at
768-830, 13.4 at 1023; build/run/g0chk) that a quadratic through three codes missed. With five
codes, bracketing levels and free starting nodes (build/run/fitssc5, each corner alone, 116-150 s)
the model's code at N = 32 is 647 / 944 / 291 at tt / ss / ff, against 647 / 1023 / 276 before; the
transistor loop's search in run A ended at 647 / 1002 (at its limit) / 293 and run B's held loop
trimmed to 653 / 947 / 304 (the clean-clone CI run of f5e2ce6).

Cost of each deck (one core, `signoff sim` of the model bench, other workers' runs on all 8 cores
of the machine beside it): fit_ring_tb 115 s tt / 125 s ss (39 s alone on an idle machine),
fit_ssc_tb 89 / 74 s with three codes (116-150 s with five, build/run/fitssc5), fit_detect_tb 85 / 86 s, fit_misc_tb 34 / 17 s: the whole fit 322 s at tt and
302 s at ss (`fit_s`). `FIT_JOBS=2` runs two decks at once (not used by the bench).

In the clean-clone CI run of 23ce2bf the loop bench's fit, eight decks at once with the DAC in
eight runs of fit_dac_tb (1.4-2.6 minutes each beside the other benches, 20-35 s with three other runs on the machine), took
8.8 / 9.3 / 10.8 minutes at tt / ss / ff. The model bench's fit leaves the DAC out (its rows do not
use the balance code) and took 16.3 / 18.5 / 19.7 minutes at its lower priority.

### The balance code

The trim code that `model/loop.py` writes for run A (`balance_code`) is the code where the loop's
charge balances with the bang-bang flop voting evenly. There the phase error is the flop's decision
point `bb_offset_s`, and the pump's mean current fref·(Icp·bb_offset_s + q0(vc)) cancels the
sensing circuit's G0·(V_eq − vc). The code is found on V_eq(code), a quadratic through the three
measured codes nearest it in Issc(code)/Issc(512) (from `fit_dac_tb`), so the DAC's steps enter
code by code. q0(vc) is the quadratic through `cp_q0_*`.

## The equations (`model/loop.py`)

architecture.md's "Loop equations", per ratio N, after trim:

- band: the band whose 0.85 V frequency `f085_k` is nearest N·fref;
  vc_lock: the root nearest 0.85 V of f085 + kv·(vc − 0.85) + kv2·(vc − 0.85)² = N·fref;
  Kv = kv + 2·kv2·(vc_lock − 0.85).
- trim code: the code whose V_eq is vc_lock (R1, R2), by bisection on the quadratic V_eq(code),
  rounded; clipped to 0..1023 and flagged (`trim_at_end_N`) when vc_lock is beyond the range.
- G = f4·Cs·(1 + Kv·(Vx − vx0)/f), Cs = Csh·Cp/(Csh + Cp), Csh = G0/f4, Vx = V_eq at the code
  (= vc_lock after trim). G0 is measured with vc forced at a fixed clock: it is the sharing alone;
  the second factor is the frequency sensing (Vx = Issc·2/f/Cx + vx0 falls as f rises).
- Icp at the balance code: a quadratic in the code's top five bits through `icp_N_0`, `icp_N`,
  `icp_N_1023` (`loop.icp_at`).
- ωn² = Icp·Kv/(N·Cp), 2ζωn = G/Cp; H(s)/N = ωn²/(s² + 2ζωn s + ωn²); its −3 dB bandwidth
  ωn·√(1 − 2ζ² + √((1 − 2ζ²)² + 1)) and peaking −20 log(2ζ√(1 − ζ²)) for ζ < 1/√2 (0 dB above).
  `python3 model/loop.py --check` compares both closed forms with H evaluated on a grid (equal to
  the fourth digit at ζ = 0.3-1.5).
- loop-gain factor: Icp·Kv/Cp against the nominal (N·0.29 µA)(0.25/V·N·fref)/2 pF (R5, ×0.65-1.5).
- before-trim phase error at the reset code 512: t_spe = T_ref·G·(vc_lock − V_eq(512))/Icp,
  printed as `spe_model_before_trim_ps_N` (positive: the reference leads).
- `step_response(p, N, t, step)`: the phase error at the detector after the reference advances by
  `step` at t = 0, E(s) = step·(s + 2ζωn)/(s² + 2ζωn s + ωn²), by residues (any ζ). Run A compares
  it with the transistor loop's response for the model_match row.

At the architecture's nominal numbers (`python3 model/loop.py --check`): fn 0.9678 MHz, ζ 0.6468,
as `make equations` (0.968 MHz, 0.647).

## Figures

Runs: `signoff sim build/run/model/try.toml model --corner CORNER`, a scratch configuration that
is signoff/friar_clock.toml's [library] and [spice] with one bench `model` =
`python3 model/bench.py model` on all 13 cells; tt and ss of commit e7ae3e4 of the model files, ff
of commit 1165e56 (the bbpd read fixed, below); the sensing circuit of commit f0fc650 (phase generator
rebuilt for F1). Schematic netlists, no extraction.

| figure | N | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| band (nearest at 0.85 V) | 24 / 28 / 32 | 7 / 10 / 12 | 10 / 12 / 14 | 0 / 5 / 8 |
| vc_lock, V | 24 / 28 / 32 | 0.889 / 0.877 / 0.913 | 0.846 / 0.872 / 0.757 | 0.879 / 0.820 / 0.842 |
| Kv/f at vc_lock, /V | 24 / 28 / 32 | 0.383 / 0.366 / 0.347 | 0.333 / 0.308 / 0.284 | 0.406 / 0.400 / 0.386 |
| V_eq at the reset code, V | 24 / 28 / 32 | 0.838 / 0.834 / 0.831 | 0.760 / 0.757 / 0.753 | 0.967 / 0.969 / 0.965 |
| before-trim phase error (model), ps | 24 / 28 / 32 | 2856 / 2406 / 4526 | 5306 / 6903 / 228 | −4189 / −7006 / −5770 |
| trim code | 24 / 28 / 32 | 585 / 574 / 631 | 654 / 705 / 518 | 402 / 331 / 361 |
| G after trim, µS | 24 / 28 / 32 | 12.68 / 14.58 / 16.66 | 14.27 / 16.24 / 17.30 | 10.20 / 11.48 / 13.23 |
| fn, MHz | 24 / 28 / 32 | 1.032 / 1.090 / 1.135 | 0.920 / 0.955 / 0.982 | 1.145 / 1.227 / 1.289 |
| ζ (architecture: ≥ 0.5) | 24 / 28 / 32 | **0.489** / 0.532 / 0.584 | 0.550 / 0.603 / 0.625 | **0.401 / 0.421 / 0.462** |
| loop-gain factor (R5: 0.65-1.5) | 24 / 28 / 32 | **1.546** / 1.478 / 1.402 | 1.230 / 1.136 / 1.051 | **1.905 / 1.875 / 1.811** |
| bw_mhz (row: 0.6-1.6) | 24 / 28 / 32 | 1.325 / 1.345 / 1.326 | 1.116 / 1.093 / 1.095 | 1.574 / **1.663 / 1.695** |
| peaking_db (row: ≤ 3) | 24 / 28 / 32 | 1.380 / 0.902 / 0.460 | 0.735 / 0.335 / 0.213 | 2.682 / 2.344 / 1.736 |
| lock_us (row: ≤ 20; tb/lock_time.py) | 24 / 28 / 32 | 16.83 / 16.29 / 16.29 | 16.48 / 17.02 / 16.48 | 17.92 / 16.29 / 17.38 |
| jitter_ps (row at ss: ≤ 15; model/noise.py at 1 GHz) | 32 | 82.8 | **72.1** | 83.3 |
| phi_width_ps (row: ≥ 300; ssc_phases_tb) | 32 | 627 | 518 | 696 |
| fit cost, s (`fit_s`) | | 322 | 302 | 279 |

Wall time of the whole model bench: about 14 minutes at each corner with the machine's cores all
busy; at ff (the only run with each part timed): fit 279 s, lock time 64 s (the Verilator build
included), noise budget 472 s, sensing phases 54 s. The bench's `minutes = 25` in
signoff/friar_clock.toml leaves margin for it.

Plots: `doc/plots/model_transfer_ss.png` and `doc/plots/model_transfer_ff.png`, |H/N| per ratio
after trim, drawn by `make model-plots` from the model benches' parameter files at ss_125C_1v71
and ff_m40C_1v89 in the clean-clone CI run of a62e646 (with the pump DAC), not from the runs above.

Against the rows and the architecture:

- **bandwidth is not met at ff**: 1.663 MHz (N = 28) and 1.695 MHz (N = 32) against 1.6 MHz, the
  case review R5 foresaw (Cp low, Kv high). The loop-gain factor is 1.81-1.91 at ff and 1.40-1.55 at
  tt against ×0.65-1.5: the ring's Kv/f is 0.35-0.41 /V against the plan's 0.25 /V
  (signoff/pending budget_ring_kvf) and Cp is 1.77 pF at ff. ζ falls under 0.5 at ff (0.40-0.46)
  and at tt, N = 24 (0.489), because G does not grow with the loop gain. The plan's remedy is the
  2-bit Icp code set from Kv measured during the band search (R5), or a ring with Kv/f near 0.25 /V.
- Peaking is met everywhere (worst 2.68 dB at ff, N = 24); the lock time everywhere (worst 17.9 µs).
- The jitter row is far from met (the ring's flicker, F3): L(1 MHz) −77.6 / −80.3 / −76.3 dBc/Hz
  (tt / ss / ff), 1/f³ corner 12.5 / 5.0 / 23 MHz; ring 62.5 / 52.4 / 58.4 ps, bias 53.6 / 48.9 /
  58.8 ps, sensing source 7.6 / 7.3 / 8.2 ps, pump 3.0 / 3.1 / 3.0 ps.
- The before-trim error is 2.4-7.0 ns (up to 0.22 T_ref, inside the plan's 0.6 T_ref); every trim
  code is inside the range (no `trim_at_end_N`).

### ζ at ss against the transistor loop (F1)

doc/failures.md's ss entries: the loop oscillated at about 0.93 MHz (1.1 µs period) with a growing
amplitude, centred on zero phase error, with the sensing circuit before commit f0fc650. The same
short fit deck, N = 32 at mid code only, run at ss_125C_1v71 on that circuit (its schematic taken
from git and netlisted apart, build/run/model/old_ssc) gives G0 = 6.05 nS: Φ1 never opens enough
to share, and the model's ζ is 0.0003 with fn 0.98 MHz: an undamped loop ringing at 0.98 MHz,
5 % from the transistor loop's 0.93 MHz, as seen. On the rebuilt circuit the same deck gives
G0 = 14.93 µS and ζ = 0.625 at N = 32. The earlier ss run that settled with a ζ near 0.2 (the
sensing circuit's fine-DAC feeder at 19.12 µm) was not refitted. Whether the transistor loop now
settles at ss with ζ near 0.6 is for the loop bench (run A's step response against this model).

## Noise budget (`model/noise.py`)

The budget estimates the output's random jitter at 1 GHz (N = 32) over 10 kHz to 15 MHz from
simulated sensitivities and device noise. It is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The model bench runs it at tt and ss with the
loop of its own fit, and the jitter row is judged at ss.

### 1. Method

The ring is first set to 1 GHz with the loop's loads on ck (div4_tspc with its clock loads, outbuf
into 0.5 pF). Bands 6-15 are read at vc 0.85 V, then four vc in the nearest band (or its
neighbour) on rises 42-50 of a 62 ns run, and vc of 1 GHz is taken from a quadratic
(`ring_1g_tb`). The impulse sensitivity h_j comes from 48 kicks of 2 fC, 16 positions on each ring
node, and the frequency sensitivity of the bias nodes vn and vp from 0.5 µA steps (`ring_isf_tb`,
kicked and reference runs side by side). `.noise` then runs at 16 bias points of the cycle with the
ring nodes held (`ring_noise_tb`). A device whose noise enters at held node j adds
S_φ = mean(h_j²·W) + (mean(h_j·√F))² over (2πf)², with W and F the white and 1/f parts of its
current there, and a device of the bias chain adds its frequency noise at vn and vp over f².

The ring's devices are read as the following table gives. A ring device in no group stops the
budget.

| group | devices | read at |
|---|---|---|
| ring inverters | MP, MN (plain), MPT, MNT (starved) | held ring nodes |
| ring starvers | MPS, MNS | held ring nodes |
| ring band switches | MSW, the bit inverters MBP, MBN | held ring nodes |
| ring enable and ck buffer | MEN, MOFF0, MOFF, MBUFP, MBUFN | held ring nodes |
| ring bias and V-to-I | MVI, RVI, MVE, MPD, MPM, MND, MPU, MNU, MENP, MENN | vn and vp |

The loop's current sources come from `loop_noise_tb` at N = 32. The pump runs with up and dn both
on, and its noise counts for the PFD's on-time t_on of each reference period (white × d, 1/f × d²,
d = t_on·fref). The sensing current charges Cx for two of every four oscillator periods, so its noise
reaches Cp as (Cs/Cx)²·(W/2 + F/4), and the kT/C of Cx's reset and share adds 2kT·Cs per ck4
period. The bias cell's noise reaches both. The reference adds a −150 dBc/Hz floor. Each current
enters as a phase at the detector, S_i·(2π/Icp)².

### 2. Kit resistors

ngspice's `.noise` counts res_high_po, whose head and body are plain model resistors, but not the
body of res_xhigh_po. That body's value depends on its own voltage, so ngspice makes it a B source
and only the two heads are noisy. The budget therefore adds each xhigh_po body's 4kT/R at the deck's
operating point. A plain resistor of the body's V/I, shorted by a 0 V source, carries its own noise
current, and a current-controlled current source copies that current across the body, so the
circuit's small-signal stays the kit's. The high_po resistors are left to ngspice, so each resistor
is counted once. A kit resistor type that has not been tested stops the budget.

The kit resistors in the blocks of the budget are listed in the following table.

| block | kit resistors | thermal noise from |
|---|---|---|
| ring | RVI (xhigh_po 0p35) | heads by `.noise`, body added |
| sensing circuit | 15 xhigh_po 0p35 (RNIN, RNR0, RNR1, RNR6, RNCB, RPD, RPH, RPC0-RPC4, RPFA, RPFB, RPCB) | heads by `.noise`, bodies added |
| bias | 6 high_po 0p35, 1 high_po 0p69 | `.noise` |
| pump | none | |

`tests/test_noise.py` holds the known answers at ss: a plain 100 kΩ, a high_po 0p35 and 0p69 and an
xhigh_po 0p35, each under 10 µA, must show 4kT·V/I within 2 %, the bare xhigh_po under 5 % of it.
It also feeds missing and garbled raw files, an untested resistor type and a missing body figure,
which must fail, and checks the ring groups and the transfers below.
`python3 -m unittest tests/test_noise.py` runs in about 1 s after `make netlists kit`.

### 3. Transfers

Noise at the detector reaches the output as N²·|H/N|², with H/N = ωn²/D and
D = s² + 2ζωn·s + ωn². The sensing circuit also senses the ring's own frequency noise. With
G = G0·(1 + x) and x = Kv·(Vx − vx0)/f, a ring phase φn adds −G0·(Vx − vx0)/f·(s/2π)·φn to the
charge balance of Cp beside −G·δvc, and the ring's noise reaches the output as
s·(s + 2ζωn/(1 + x))/D. This is 1 − H/N at x = 0, and below fn it passes as (2ζf/fn/(1 + x))².
The fit gives x = G/(f4·Cs) − 1, with G from `loop.solve()` and Cs = Csh·Cp/(Csh + Cp),
Csh = G0(code)/f4 from `ssc_g0_32_*`. `sensing_x(p, r)` returns it and checks it against
Kv·(Vx − vx0)/f. The jitter is √(2∫L df)/(2π·f0) over 10 kHz to 15 MHz.

### 4. Results

The runs call `noise.budget` as the model bench did before the pump DAC, with fn, ζ, Icp (at code 512) and t_on of N = 32
from a parameter file of `model/fit.py` at the corner (`FIT_JOBS=2`, the cells of commit 24db053),
and from commit db5e1b9 on with x. The loop is fn 0.973 MHz, ζ 0.663, x 0.255 at ss and fn
1.080 MHz, ζ 0.634, x 0.267 at tt. Each column is the budget of one commit at one corner, in ps rms
at 1 GHz, and a resistor part is the kit resistors' share of its source.

| source | ss 24db053 | ss f7261cd | ss 4242762 | ss db5e1b9 | tt 24db053 | tt f7261cd | tt 4242762 | tt db5e1b9 |
|---|---|---|---|---|---|---|---|---|
| ring | 5.19 | 5.31 | 5.33 | 4.50 | 4.48 | 4.59 | 4.60 | 3.87 |
| ring, resistors | | 1.15 | 1.15 | 1.01 | | 1.00 | 1.00 | 0.87 |
| sensing circuit | 6.79 | 12.10 | 12.10 | 12.10 | 7.12 | 13.13 | 13.13 | 13.13 |
| sensing circuit, resistors | | 10.04 | 10.04 | 10.04 | | 11.07 | 11.07 | 11.07 |
| bias | 4.22 | 4.22 | 4.22 | 4.22 | 5.54 | 5.54 | 5.54 | 5.54 |
| bias, resistors | | 3.70 | 3.70 | 3.70 | | 4.44 | 4.44 | 4.44 |
| pump | 3.00 | 3.00 | 3.00 | 3.00 | 2.81 | 2.81 | 2.81 | 2.81 |
| reference | 0.24 | 0.24 | 0.24 | 0.24 | 0.26 | 0.26 | 0.26 | 0.26 |
| total (jitter_ps) | 10.00 | 14.19 | 14.20 | 13.91 | 10.46 | 15.23 | 15.24 | 15.03 |
| free ring L(1 MHz), dBc/Hz | −99.6 | −99.3 | −99.3 | −99.3 | −100.3 | −100.0 | −100.0 | −100.0 |
| free ring 1/f³ corner, kHz | 704 | 609 | 601 | 601 | 991 | 844 | 837 | 837 |

The commits are 24db053 (before), f7261cd (kit resistors), 4242762 (ring groups) and db5e1b9 (the
ring's transfer with x). `python3 model/noise.py --params PARAMS` at commit 5b750b8 gives the
figures of db5e1b9 at both corners. The bias cell holds only high_po, so its figure does not move. The ring
groups move the starved inverters, MEN, MOFF, the ck buffer and the band-bit inverters from vn and
vp, where their noise does not show, to the held nodes. This adds only 0.02 ps, because their
noise currents at the held nodes are 7 to 100 times below the plain inverters' (1 MHz, ss). The pump's resistor part is
0.001 ps, the sensing circuit's resistors seen at the pump's output through the shared bias.

At ss the ring (4.50 ps) and the pump (3.00 ps) are within their budgets of 5 and 3 ps, the bias
cell (4.22 ps) is over its 4 ps, and the sensing circuit (12.10 ps) is twice its 6 ps, most of it
from its degeneration resistors. The total at ss, 13.9 ps at code 512, was 1.1 ps inside the 15 ps
row; at tt it is 15.0 ps. With the loop's current sources at its own trim code (963 at ss) the model
bench prints 16.87 ps at ss (the clean-clone CI run of a62e646: sensing circuit 15.1, bias 5.5, ring
4.1, pump 2.9, reference 0.26 ps), so the row and its 11 ps stretch are missed (signoff/pending,
jitter).

### 5. Not in the budget

The dividers' and the output buffer's noise (2 ps in the budget), supply noise, mismatch and
extraction are not included. The kit's poly resistor models carry no 1/f noise, so only their
thermal noise is counted. Correlation between one device's noise at two held nodes, and between
the bias cell's noise in the pump and in the sensing circuit, is left out (each is summed as power).

### 6. Cost and interface

One budget costs 70 s of CPU at ss and 80 s at tt (user and system time of the process and its
ngspice runs, GNU time, the command-line runs of 5b750b8), 50 s and 62 s of wall time beside other
work on this machine. It runs two ngspice processes at most: the 1 GHz search, the two ISF
transients side by side, 64 `.noise` runs and the loop's sources.

The module's entry points are listed in the following table.

| call | use |
|---|---|
| `budget(rundir, fn_hz, zeta, icp_a=None, n=32, f0_hz=1e9, t_on_s=None, x=None, code=512) -> dict` | the budget, the loop's current sources at the trim code `code`; x must be given, else NoiseError |
| `sensing_x(p, r) -> float` | x from a fit p and `loop.solve(p, 32)` |
| `python3 model/noise.py --params PARAMS` | the bench's call from a parameter file, at SIGNOFF_CORNER |
| `python3 model/noise.py --fn HZ --zeta Z --x X [--icp A]` | the same with a given loop |
| `--plot PNG`, `--replot` | phase noise by source, from the run's `noise_budget.json` |

The budget's figures, which the model bench prints with a `noise_` prefix except jitter_ps, are
listed in the following table.

| key | meaning |
|---|---|
| jitter_ps | rss of the sources |
| jitter_ring_ps, jitter_pump_ps, jitter_ssc_ps, jitter_bias_ps, jitter_ref_ps | each source |
| jitter_ring_res_ps, jitter_pump_res_ps, jitter_ssc_res_ps, jitter_bias_res_ps | the kit resistors' part of that source |
| res_count_ring, res_count_pump, res_count_ssc, res_count_bias | kit resistors in the block |
| L_100k_dbc, L_1M_dbc, L_10M_dbc, corner_hz | free ring at 1 GHz, and its 1/f³ corner |
| Lout_100k_dbc, Lout_1M_dbc, Lout_10M_dbc | locked output, all sources |
| L_1M_GROUP_dbc | each ring group at 1 MHz |
| fn_hz, zeta, sensing_x, icp_a, t_on_s | the loop as given |
| band, vc_v, f_ring_hz, kvf_per_v | the ring's setting for 1 GHz |
| isf_*, kf_*, isf_kicks, isf_points | the impulse and bias sensitivities |

## Failures met while building the fit

- **Every sensing-circuit point read as failed** (fit_ssc_tb, tt). `if ... and (c4 gt (0.8*v(vdd)[0]))`:
  ngspice's control language read `c4 gt (` as a call of a function `c4gt`, and `(vhi - vlo gt 0.15)`
  as a vector `vlogt0.15`, so the test was never true. Fix: the bounds are computed into vectors
  first (`let c4min = ...`), every comparison has its own parentheses.
- **The operating-point figures vanished** (first fit_ssc_tb, with the Issc operating points in the
  same deck). `destroy all` after `op` removed the vector before it was tested. Fix: the operating
  points moved to fit_misc_tb, where each is printed before the plot is destroyed.
- **The sensing-circuit transients cost 40 s each** with the block bench's reltol 1e-4, abstol 1e-13,
  chgtol 1e-17. With the default tolerances the mean currents differ by 0.05 % and a run costs 10 s.
- **The fit failed at ff on a correct bbpd** (`signoff sim ... model --corner ff_m40C_1v89`, first
  run). bb settled low read −5e-8 V, and the test for a failed `meas` was `bv lt 0`. Fix: the
  preset is −1 and the test `bv lt -0.5`. The bench stopped loudly with the deck's message, as it
  should; tt and ss had read a few nV above 0.

## Interfaces

- `fit.fit(rundir, jobs=None, log=None) -> dict`, `fit.write_params(p, path)`,
  `fit.read_params(path) -> dict`; `FitError` on any failure.
- `loop.solve(p, n) -> dict` (band, vc_lock, kv, veq_reset, spe_before_trim_s, trim_code, trim_end,
  g, wn, fn, zeta, bw_hz, peaking_db, loop_gain, ...), `loop.veq(p, n, code)`,
  `loop.trim_code(p, n, vc) -> (code, clipped)`, `loop.equations(icp, kv, cp, n, g)`,
  `loop.step_response(p, n, t, step_s)`, `loop.nominal_check()`; `LoopError` on a missing key.
- `python3 model/bench.py model | loop` (signoff command benches; exit 1 with a plain message on
  any failure, after printing what was measured).
- `python3 model/fit.py RUNDIR [PARAMS]`, `python3 model/loop.py PARAMS | --check`.

## Not done

- The loop mode (`python3 model/bench.py loop`) ran once at tt (`signoff sim build/run/model/try.toml
  loop --corner tt_27C_1v80`, 23:10-00:00 on a busy machine): the fit (198 s), then run A and run B
  side by side with the model's band 12 and trim code 631. Both stopped with their own errors and
  the bench exited 1 with them: run A "the monitor did not take the written code 631" after its 44
  minute loop deck; run B's ring search ("fewer than 420 ring edges at vc = 0.89354": its 440 ns run
  leaves under 5 % of margin for 420 edges at a vc 20 mV under the lock point). No loop figure
  comes from this bench yet.
- The fit takes about 5 minutes of a busy machine's core per corner, at the CI budget; the ring deck
  is most of it.
- V_eq and G0 are measured at three codes; the code between them is a quadratic's (the trim's own
  nonlinearity between codes 0, 512 and 1023 is not measured here; ssc_tb measures every code).
- The vcmon thresholds are read on a rising ramp only (no hysteresis figure).

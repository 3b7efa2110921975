# model/rnm/: real-number models of the loop

SystemVerilog models, event-driven with real values (`timescale 1ns/1fs`), that close the loop
around the real logic (`rtl/friar_ctrl.sv`) in Verilator (`verilator --binary --timing`). Each
reads like architecture.md's equations; every parameter comes from the parameter file of
`model/README.md`, read with `$fscanf`-style parsing (`$fgets` + `$sscanf`) at time 0 from the
plusarg `+params=FILE`. A key that a model needs and the file lacks stops the run (`$fatal`), never
a default: `benches/logic.py` checks this (case `params_missing_key`).

| file | model | equations and parameters |
|---|---|---|
| `rnm_pkg.sv` | parameter reader | `param("key")`: the value of `key` in `+params=FILE`, or `$fatal` |
| `rnm_ring.sv` | ring oscillator, 4-bit band | f = ring_k · (f085_b + kv_b (vc − 0.85) + kv2_b (vc − 0.85)²), vc clamped to 0..vdd, f ≥ 0.2 f085_b; new f every half period; en low stops it (ck low). Keys `vdd`, `f085_*`, `kv_*`, `kv2_*` |
| `rnm_div.sv` | dividers | `rnm_div4` ck → ck4 (÷4, high two periods) and ck2; `rnm_div678` ck4 → fb (÷6/7/8 for ratio 00/01/10); `rnm_div4mon` ck4 → ck16; all reset while en is low |
| `rnm_pfd.sv` | tri-state PFD | up on ref, dn on fb, both cleared `pfd_on_s` after both are high; rst holds both low. Key `pfd_on_s` |
| `rnm_pump.sv` | charge pump | i = +Icp·bias_k while up, −Icp·bias_k·(1 + icp_mismatch) while dn, 0 while cp_en is low. Keys `icp_24/28/32`, `icp_mismatch` |
| `rnm_ssc.sv` | sensing circuit | each ck4 period: Vx = Issc · t_ch / Cx + vx0 with t_ch the ck4-high time (2/f); Φ1 at ck4's fall shares Cx with Cp (unless en is low or set is high); Issc = ssc_i_N · bias_k · issc_k · (1 + (code + dsm − 512) · ssc_lsb · trim_k). Keys `ssc_i_24/28/32`, `ssc_cx`, `ssc_vx0`, `ssc_lsb` |
| `rnm_cp.sv` | Cp, the vc node | dvc/dt = (i_pump + i_set)/Cp between events (exact: currents are piecewise constant); share: vc ← (Cp·vc + Cx·Vx)/(Cp + Cx); vc within 0..vdd. Readers take vc now as vc + slope·(t − t0). Keys `cp`, `vdd` |
| `rnm_vcset.sv` | vcset | while set: i_set = (vset_v − vc)/R, R·Cp = 17 ns (the cell's 8.2 kΩ on Cp), updated every 2 ns. Keys `vset_v`, `cp` |
| `rnm_vcmon.sv` | vcmon | at each reference rise: hi = vc > vcmon_hi, lo = vc < vcmon_lo, held a period. Keys `vcmon_hi`, `vcmon_lo` |
| `rnm_bbpd.sv` | bang-bang flop | samples fb at the reference rise + `bb_offset_s` (+ the bench's offset and a seeded Gaussian jitter): bb = 1 when fb was still low, i.e. late; beyond half a period it reads the wrong sign, as the transistor flop does (rule C1). Key `bb_offset_s` |

Drift (R7): `ring_k` (ring speed) and `bias_k` (the bias current that feeds pump and sensing
circuit) are real inputs that the bench ramps; 1.0 is the parameter file's corner. The bench's
temperature ramp −40 → 125 °C takes ring_k 1.17 → 0.82 and bias_k 0.746 → 1.34 (×1.8), from the
spread between corners (ring −20 to −40 %, Issc about ×1.8); the supply ramp 1.89 → 1.71 V takes
ring_k 1.03 → 0.97 and bias_k 1.0 → 0.99. These ramps are the bench's assumptions, not fitted.

`fref` and `corner` are in the file but unused here (the bench's reference is 31.25 MHz).

Simulation speed: about 650-950 µs of simulated time per second of one core (Verilator 5.046);
a lock from enable (about 20 µs) takes 0.03 s, the whole logic bench about 10 s after its 30 s
compile.

A Verilator 5.046 trap met here: `$realtime * 1.0e-9` comes out rounded to whole ns; the models
write `$realtime / 1.0e9` (doc/blocks/logic.md, failures).

# model/: the loop as equations, the fit, the noise budget and the real-number models

| file | what it is |
|---|---|
| `spicerun.py` | runs a deck with the corner's kit header and netlists swapped in (signoff's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, or `build/kit/CORNER.spice` and `build/netlists/` alone) |
| `fit.py` | runs the block benches at the corner and fits the model's parameters; writes a parameter file |
| `loop.py` | architecture.md's loop equations with the fitted parameters: fn, zeta, bandwidth, peaking, loop-gain factor, the predicted trim code, the phase-step response |
| `noise.py` | the noise budget: the ring's impulse sensitivity and its devices' `.noise`, the other sources, jitter through this loop's own (type 1) transfer |
| `rnm/` | real-number SystemVerilog models of ring, pump, sensing circuit and dividers |
| `bench.py` | the `model` and `loop` command benches of `signoff/friar_clock.toml` |

## The parameter file

One `key value` pair a line, SI units, `#` starts a comment. `fit.py` writes it; `loop.py`, the
real-number models (read with `$fscanf` at time 0) and the loop benches read it. A key that a reader
needs and does not find is an error, never a default.

| key | unit | meaning |
|---|---|---|
| `corner` | - | corner name (text) |
| `vdd` | V | supply |
| `fref` | Hz | reference, 31.25e6 |
| `cp` | F | Cp, the filter capacitor, as the kit gives it at the corner |
| `icp_24`, `icp_28`, `icp_32` | A | pump current (up) at vc = 0.85 V for each ratio, trim code 512 |
| `icp_N_0`, `icp_N_1023` | A | the same at the trim codes 0 and 1023: the bias cell's pump DAC follows t9..t5, and the models take a quadratic in t9..t5 through the three |
| `icp_mismatch` | - | (dn - up) / up at 0.85 V, N = 32 |
| `pfd_on_s` | s | width of the up and dn pulses at zero phase error (reset delay) |
| `f085_0` ... `f085_15` | Hz | ring frequency of each band at vc = 0.85 V, with the loop's loads |
| `kv_0` ... `kv_15` | Hz/V | d f / d vc of each band at 0.85 V |
| `kv2_0` ... `kv2_15` | Hz/V^2 | curvature: f = f085 + kv (vc - 0.85) + kv2 (vc - 0.85)^2 |
| `ssc_i_24`, `ssc_i_28`, `ssc_i_32` | A | sensing current at the trim's mid code (512) |
| `ssc_cx` | F | Cx as the sensing circuit behaves (Vx = Issc * 2 / f / ssc_cx + ssc_vx0) |
| `ssc_vx0` | V | offset of Vx (charge injection, the steering pair) |
| `ssc_lsb` | - | relative Issc step of one trim code (1/1024 by design) |
| `bb_offset_s` | s | bang-bang flop offset (fb late by this much reads as balanced) |
| `vset_v` | V | vc while vcset parks it |
| `vcmon_lo`, `vcmon_hi` | V | comparator thresholds |
| `ssc_veq_N_C` | V | the sensing circuit's V_eq measured at ratio N and trim code C (C = 0, 512, 1023), 1 GHz |
| `ssc_g0_N_C` | S | its conductance f4 Cs (1 + Kv Vx / f) without the ring's gain term, at the same points |
| `ssc_fit_rms_v` | V | rms error of the straight-line Vx model above against the measured V_eq |

`loop.py` takes the trim code from the measured V_eq points (a straight line through them is off
by 16-25 mV rms, more than the +-8 LSB window of run A's search).

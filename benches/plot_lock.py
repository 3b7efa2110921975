#!/usr/bin/env python3
"""Lock-transient plot of the lock bench: vc and the phase error at the detector against time.
Reads lock_wave.txt written by benches/lock.sp in its run folder (columns: t, vc, t, pe, at the
simulator's own time points; pe is the integral of (up - dn)/VDD, so pe(t) - pe(t - Tref) is the
mean pump-on difference over one reference period, the phase error in seconds; positive is the
reference ahead). Before the release vc is held at its preset and the PFD is in reset (zero).
Usage: plot_lock.py lock_wave.txt out.png [CORNER]"""
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

src, out = sys.argv[1], sys.argv[2]
corner = sys.argv[3] if len(sys.argv) > 3 else "tt_27C_1v80"
d = np.loadtxt(src)
if d.ndim != 2 or d.shape[1] < 4 or len(d) < 100:
    sys.exit("plot_lock.py: %s does not hold the lock transient" % src)
t0, vc0, pe0 = d[:, 0], d[:, 1], d[:, 3]
# the simulator's time points are uneven: put vc and pe on a 1 ns grid
t = np.arange(0, t0[-1], 1e-9)
vc, pe = np.interp(t, t0, vc0), np.interp(t, t0, pe0)
tref = 32e-9
lag = int(round(tref / 1e-9))
perr = np.full_like(pe, np.nan)
perr[lag:] = pe[lag:] - pe[:-lag]
fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=90)
ax[0].plot(t * 1e6, vc, lw=0.8)
ax[0].set_ylabel("vc (V)")
ax[0].grid(alpha=0.3)
ax[1].plot(t * 1e6, perr * 1e9, lw=0.8, color="C3")
ax[1].set_ylabel("phase error (ns)")
ax[1].set_xlabel("time (us)")
ax[1].grid(alpha=0.3)
fig.suptitle(f"friar-clock transistor loop, N = 32, {corner} (benches/lock.sp)", fontsize=9)
fig.tight_layout()
fig.savefig(out)
print(f"wrote {out}")

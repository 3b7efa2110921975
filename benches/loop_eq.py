#!/usr/bin/env python3
"""Runs benches/loop_eq.sp (the loop as architecture.md's equations) and checks it against the
linearised loop: fn and zeta from the equations, the phase-error response to the 500 ps reference
step from the simulation against the second-order response with those fn and zeta, and the lock.
Usage: python3 benches/loop_eq.py [RUNDIR]   (from the project root)"""
import subprocess, sys, os
import numpy as np
from scipy import signal

run = sys.argv[1] if len(sys.argv) > 1 else "build/run/equations"
os.makedirs(run, exist_ok=True)
fref, n = 31.25e6, 32
f0 = n * fref
kvf, fc = 0.25, 1.02 * f0
icp, issc, cx, cp = n * 0.29e-6, n * 0.71e-6, 54e-15, 2e-12
cs = cx * cp / (cx + cp)
tstep, dstep = 6e-6, 0.015625

deck = open("benches/loop_eq.sp").read().replace("build/run/equations", run)
path = os.path.join(run, "loop_eq.sp")
open(path, "w").write(deck)
r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
if r.returncode != 0 or "error" in r.stdout.lower():
    sys.exit("loop_eq: ngspice failed:\n" + r.stdout[-2000:] + r.stderr[-2000:])
d = np.loadtxt(os.path.join(run, "loop_eq.txt"))
t, vc, dth = d[:, 0], d[:, 1], d[:, 3]

# Equations (architecture.md): locked vc, G at lock, fn, zeta.
vlock = 0.85 + (f0 / fc - 1) / kvf
kv = kvf * fc                                     # Hz/V
vx = issc * 2 / (f0 * cx)
g = f0 / 4 * cs * (1 + kv * vlock / f0)
wn = np.sqrt(icp * kv / (n * cp))
zeta = g / cp / (2 * wn)
spe_eq = -(f0 / 4 * cs * (vx - vlock)) / icp     # reference cycles
print(f"fn_eq_mhz = {wn / 2 / np.pi / 1e6:.4f}")
print(f"zeta_eq = {zeta:.4f}")
print(f"vc_lock_eq = {vlock:.4f}")
print(f"vc_lock_sim = {np.interp(tstep - 0.1e-6, t, vc):.4f}")
print(f"spe_eq_ns = {spe_eq / fref * 1e9:.3f}")
print(f"spe_sim_ns = {np.interp(tstep - 0.1e-6, t, dth) / fref * 1e9:.3f}")
# lock: first time after which the frequency error stays within 1000 ppm (vc within 4 mV of lock)
far = np.where(np.abs(vc[t < tstep] - vlock) > 1e-3 / kvf)[0]
print(f"lock_us_sim = {t[far[-1]] * 1e6 if len(far) else 0:.3f}")
# phase-error response to the reference step against E(s) = s (s + 2 zeta wn) / (s^2 + 2 zeta wn s + wn^2)
m = t >= tstep
tt, e = t[m] - tstep, dth[m] - dth[m][0] + dstep
sys_e = signal.lti([1, 2 * zeta * wn, 0], [1, 2 * zeta * wn, wn ** 2])
_, ye = signal.step(sys_e, T=tt)
err = np.max(np.abs(e - dstep * ye)) / dstep * 100
print(f"step_vs_equations_pct = {err:.2f}")

#!/usr/bin/env python3
"""Tuning plot of the ring: f versus vc for every band, from the figures the osc bench printed.

Usage: python3 benches/plot_tuning.py RUN_LOG [OUT_PNG]
RUN_LOG holds the osc deck's lines "f045_bKK = ...", "f085_bKK = ...", "f125_bKK = ...".
OUT_PNG defaults to doc/plots/tuning_tt.png. Exits non-zero when a band's three points are missing.
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

VC = (0.45, 0.85, 1.25)
KEYS = ("f045", "f085", "f125")


def read_figures(path):
    figs = {}
    pat = re.compile(r"^\s*(f0[48]5|f125)_b(\d\d)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as fh:
        for line in fh:
            m = pat.match(line)
            if m:
                figs[(m.group(1), int(m.group(2)))] = float(m.group(3))
    return figs


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_tuning.py RUN_LOG [OUT_PNG]")
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/tuning_tt.png"
    figs = read_figures(sys.argv[1])
    missing = [(k, b) for b in range(16) for k in KEYS if (k, b) not in figs]
    if missing:
        sys.exit(f"plot_tuning.py: {len(missing)} figures missing in {sys.argv[1]}, first {missing[0]}")
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    cmap = plt.get_cmap("viridis")
    for b in range(16):
        ax.plot(VC, [figs[(k, b)] for k in KEYS], "-o", ms=2.5, lw=1.0, color=cmap(b / 15.0))
        ax.annotate(str(b), (VC[-1], figs[("f125", b)]), xytext=(3, -2), textcoords="offset points", fontsize=5)
    for f in (750, 1000):
        ax.axhline(f, color="red", lw=0.8, ls="--")
        ax.text(0.46, f + 8, f"{f} MHz", color="red", fontsize=6)
    ax.axvline(0.85, color="grey", lw=0.6, ls=":")
    ax.set_xlabel("vc (V)")
    ax.set_ylabel("f at ck (MHz)")
    ax.set_title("ring tuning, 16 bands (0 slowest, 15 fastest): benches/osc.sp, tt_27C_1v80", fontsize=7)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out)
    print(f"plot_tuning.py: wrote {out}")


if __name__ == "__main__":
    main()

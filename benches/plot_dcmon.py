#!/usr/bin/env python3
"""Plot of the duty-cycle monitor bench (benches/blocks/dcmon_tb.sp): reported duty minus clk_out's
true duty against the true duty, one series per corner log, 1.0 GHz and 750 MHz marked apart.

Usage: python3 benches/plot_dcmon.py OUT.png LOG[:LABEL] [LOG[:LABEL] ...]
Each LOG is the output of one ngspice run of the bench. A log without dcmon_meas_ok = 1 or without
all ten points stops the script with a non-zero exit.
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINTS = ["1g_d40", "1g_d45", "1g_d50", "1g_d55", "1g_d60",
          "750m_d60", "750m_d55", "750m_d50", "750m_d45", "750m_d40"]


def read(path):
    text = open(path).read()
    vals = dict((k, float(v)) for k, v in re.findall(r"^(dcmon_[a-z0-9_]+) = (\S+)", text, re.M))
    if vals.get("dcmon_meas_ok") != 1.0:
        raise SystemExit("plot_dcmon: %s has no dcmon_meas_ok = 1" % path)
    out = []
    for p in POINTS:
        try:
            out.append((p, vals["dcmon_true_pct_" + p], vals["dcmon_err_pct_" + p]))
        except KeyError:
            raise SystemExit("plot_dcmon: %s lacks point %s" % (path, p))
    return out, vals["dcmon_error_pct"]


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    marks = ["o", "s", "^", "v", "D"]
    for i, spec in enumerate(argv[2:]):
        path, _, label = spec.partition(":")
        pts, worst = read(path)
        label = label or path
        g = [(t, e) for p, t, e in pts if p.startswith("1g")]
        m = [(t, e) for p, t, e in pts if p.startswith("750m")]
        ax.plot([t for t, _ in g], [e for _, e in g], marks[i % 5] + "-", ms=4, lw=0.8,
                label="%s, 1.0 GHz (worst %.2f)" % (label, worst))
        ax.plot([t for t, _ in m], [e for _, e in m], marks[i % 5] + "--", ms=4, lw=0.8, mfc="none",
                label="%s, 750 MHz" % label)
    ax.axhline(0.5, color="0.6", lw=0.6)
    ax.axhline(-0.5, color="0.6", lw=0.6)
    ax.axvspan(45, 55, color="0.93", zorder=0)
    ax.set_xlabel("true duty of clk_out (%)")
    ax.set_ylabel("reported - true (points)")
    ax.set_title("dcmon: duty reading error (benches/blocks/dcmon_tb.sp)", fontsize=9)
    ax.legend(fontsize=6, loc="lower left")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

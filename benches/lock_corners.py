#!/usr/bin/env python3
# ---- lock_corners.py  whole transistor loop settling at two trim codes ------------------------
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit as fitmod  # noqa: E402
import loop as loopmod  # noqa: E402
import run_b  # noqa: E402
import spicerun  # noqa: E402

N = 32
TREF = 1.0 / 31.25e6
SETTLED = 16              # periods of the settled offset, at the run's end
SPAN = 3.1e-6             # run length after the release


def periods(wave, release, vdd):
    """(ref edge, fb - ref) for every reference edge after the release."""
    d = np.loadtxt(wave)
    t, fb, ref = d[:, 0], d[:, 1], d[:, 3]
    tr = run_b.crossings(t, ref, vdd / 2)
    tf = run_b.crossings(t, fb, vdd / 2)
    out = []
    for x in tr[tr > release]:
        j = int(np.argmin(np.abs(tf - x)))
        if abs(tf[j] - x) < TREF / 2:
            out.append((x, tf[j] - x))
    if len(out) < SETTLED + 8:
        raise run_b.RunBError("%s: only %d reference periods after the release" % (wave, len(out)))
    return np.array(out)


def one(band, vc, code, rundir, tag):
    """The loop from the operating point at a fixed code, released at zero offset, no step."""
    wave = os.path.join(os.path.abspath(rundir), "wave_%s.txt" % tag)
    text = (run_b._template("run_b_loop.sp")
            .replace("* @@PLL_CORE@@", run_b.pll_core_text())
            .replace("@@WAVE@@", wave))
    tend = run_b.T_TRIM + 0.1e-6 + SPAN
    figs = spicerun.run_deck(
        text, rundir, name="loop_%s" % tag, timeout=4 * 3600,
        params={"band": band, "vcpre": "%.6f" % vc, "code": int(code), "lsb": "1n",
                "tstp": "%.5gn" % (run_b.T_TRIM * 1e9), "tend": "%.5gn" % (tend * 1e9),
                "fixed": 1, "nostep": 1},
        need=["run_b_loop_done", "release_s", "sph_start_v", "vn_start_v"])
    vdd = spicerun.vdd()
    if not (vdd - 0.5 <= figs["sph_start_v"] <= vdd and figs["vn_start_v"] > 0.3):
        raise run_b.RunBError("code %d: spurious operating point" % code)
    pe = periods(wave, figs["release_s"], vdd)
    last = pe[-SETTLED:, 1]
    slope = np.polyfit(np.arange(SETTLED), last, 1)[0]
    return {"code": int(code), "offset_ps": float(last.mean()) * 1e12,
            "drift_ps": float(slope) * 1e12, "periods": len(pe),
            "first_ps": float(pe[0, 1]) * 1e12,
            "trace": [(float(a), float(b)) for a, b in pe]}


def main(argv):
    ap = argparse.ArgumentParser(description="whole transistor loop at two trim codes")
    ap.add_argument("corner")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--codes", type=int, nargs=2, help="the two codes (default: the model's +- 5)")
    ap.add_argument("--params", help="a parameter file of this corner's fit, instead of fitting")
    a = ap.parse_args(argv)
    os.environ["SIGNOFF_CORNER"] = a.corner
    rd = os.path.abspath(a.rundir or os.path.join(ROOT, "build", "lock_corners", a.corner))
    os.makedirs(rd, exist_ok=True)

    # fit, band and the transistor ring's 1 GHz vc
    if a.params:
        p = fitmod.read_params(a.params)
        if p.get("corner") != a.corner:
            print("lock_corners: %s is a fit at %s, not %s" % (a.params, p.get("corner"), a.corner))
            return 1
    else:
        p = fitmod.fit(os.path.join(rd, "fit"), jobs=4)
    fitmod.write_params(p, os.path.join(rd, "params.txt"))
    band = loopmod.solve(p, N)["band"]
    rv = run_b.ring_vc(band, p, rd)
    vc = rv["vc_bisect_v"]
    model_code = loopmod.balance_code(p, N, vc)[0]
    codes = a.codes or (model_code - 5, model_code + 5)

    # both codes side by side
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda c: one(band, vc, c, rd, "c%d" % c), codes))
    lo, hi = sorted(res, key=lambda r: r["code"])
    ps_per_code = (hi["offset_ps"] - lo["offset_ps"]) / (hi["code"] - lo["code"])
    bracket = lo["offset_ps"] * hi["offset_ps"] <= 0
    balance = lo["code"] - lo["offset_ps"] / ps_per_code if ps_per_code else float("nan")
    out = {"corner": a.corner, "band": band, "vc_ring_v": vc, "ring_err_ppm": rv["ring_err_ppm"],
           "model_code": model_code, "balance_code": balance, "ps_per_code": ps_per_code,
           "bracketed": bracket, "runs": res}
    with open(os.path.join(rd, "summary.json"), "w") as f:
        json.dump(out, f, indent=1)
    for k in ("band", "vc_ring_v", "model_code", "balance_code", "ps_per_code"):
        print("%s = %.6g" % (k, out[k]))
    print("bracketed = %d" % int(bracket))
    for r in res:
        print("offset_ps_c%d = %.4g" % (r["code"], r["offset_ps"]))
        print("drift_ps_c%d = %.4g" % (r["code"], r["drift_ps"]))
        print("first_ps_c%d = %.4g" % (r["code"], r["first_ps"]))
        print("periods_c%d = %d" % (r["code"], r["periods"]))
    if not bracket:
        print("lock_corners: the two codes do not bracket the balance; run again with --codes")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

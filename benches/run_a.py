#!/usr/bin/env python3
# ---- run_a.py  settling run of the loop bench ----------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from model import spicerun  # noqa: E402

FREF = 31.25e6
N = 32
FTARGET = N * FREF


class RunAError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# waveforms and crossings

def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: a header line, then time and one column a vector."""
    if not os.path.exists(path):
        raise RunAError("no waveform file " + path)
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        raise RunAError("waveform %s is empty" % path)
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation between points)."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def code_bits(code):
    return [(code >> k) & 1 for k in range(4)]


# ---------------------------------------------------------------------------------------------
# step 1: the ring with the loop's loads

def ring_runs(points, rundir, name, first=300e-9, hold=60e-9, skip=20e-9):
    """Transistor ring + div4_tspc + outbuf (0.5 pF) through a staircase of (band, vc) points in
    one transient: the first held for `first`, the others for `hold`; each measured after `skip`
    (hold and skip may be lists, one value a point after the first).
    Returns a dict per point: f (mean over the measured part), settle_pct (its two halves apart)
    and the divider delays."""
    text = open(os.path.join(HERE, "run_a_ring.sp")).read()
    vdd = spicerun.vdd()
    holds = hold if isinstance(hold, (list, tuple)) else [hold] * (len(points) - 1)
    skips = skip if isinstance(skip, (list, tuple)) else [skip] * (len(points) - 1)
    edges, t = [], 0.0
    for k, (band, vc) in enumerate(points):
        d = first if k == 0 else holds[k - 1]
        edges.append((t, t + d, band, vc, first - 40e-9 if k == 0 else skips[k - 1]))
        t += d
    tstop = t
    def pwl(fn):
        pts = []
        for (t0, t1, band, vc, _) in edges:
            v = fn(band, vc)
            pts += ["%.5gn %.6g" % ((t0 + (50e-12 if t0 > 0 else 0)) * 1e9, v), "%.5gn %.6g" % (t1 * 1e9, v)]
        return "pwl(" + " ".join(pts) + ")"
    src = ["vc vc 0 " + pwl(lambda b, v: v)]
    for i in range(4):
        src.append("vb%d b%d 0 %s" % (i, i, pwl(lambda b, v, i=i: code_bits(b)[i] * vdd)))
    text = text.replace("* @@SOURCES@@ (vc, b0..b3)", "\n".join(src))
    wave = os.path.join(rundir, name + "_wave.txt")
    runs = ["tran 20p %.5gn 0 20p" % (tstop * 1e9),
            "wrdata %s v(ck) v(ck2) v(ck4) v(vc)" % wave]
    text = text.replace("* @@RUNS@@", "\n".join(runs))
    spicerun.run_deck(text, rundir, name=name, need=["ring_runs_done"])
    return ring_points(wave, edges, name, vdd)


def ring_points(wave, edges, name, vdd):
    """The figures of each staircase point from the ring run's waveform."""
    w = read_wrdata(wave)
    tt = w["time"]
    ckr = crossings(tt, w["v(ck)"], vdd / 2)
    ckf = crossings(tt, w["v(ck)"], vdd / 2, rising=False)
    c2r = crossings(tt, w["v(ck2)"], vdd / 2)
    c2f = crossings(tt, w["v(ck2)"], vdd / 2, rising=False)
    c4r = crossings(tt, w["v(ck4)"], vdd / 2)
    c4f = crossings(tt, w["v(ck4)"], vdd / 2, rising=False)
    out = []
    for k, (t0, t1, band, vc, sk) in enumerate(edges):
        ta = t0 + sk
        sel = (tt > ta) & (tt < t1)
        if abs(np.mean(w["v(vc)"][sel]) - vc) > 1e-4:
            raise RunAError("%s point %d: vc not at %.4f V" % (name, k, vc))
        tr = ckr[(ckr > ta) & (ckr < t1)]
        if len(tr) < 8:
            raise RunAError("%s point %d (band %d, vc %.3f): only %d ck edges" % (name, k, band, vc, len(tr)))
        n = len(tr) - 1
        f_all = n / (tr[-1] - tr[0])
        h = n // 2
        f_a = h / (tr[h] - tr[0])
        f_b = (n - h) / (tr[-1] - tr[h])
        rec = {"band": band, "vc": vc, "f": f_all, "settle_pct": abs(f_b - f_a) / f_all * 100}

        def lag(src, dst):
            src = src[(src > ta - 5e-9) & (src < t1)]
            d = []
            for x in dst[(dst > ta) & (dst < t1)]:
                before = src[src < x]
                if len(before):
                    d.append(x - before[-1])
            return float(np.median(d)) if len(d) >= 3 else float("nan")

        rec["d_ck_ck2r"] = lag(ckf, c2r)
        rec["d_ck_ck2f"] = lag(ckf, c2f)
        rec["d_ck2_ck4r"] = lag(c2f, c4r)
        rec["d_ck2_ck4f"] = lag(c2f, c4f)
        out.append(rec)
    return out


def choose_band(params, rundir, vpark):
    """The band whose frequency at the park voltage is nearest 1 GHz: from the fit's f085_k when
    given, else from a short transistor run of every band at the park voltage."""
    if params and all(("f085_%d" % k) in params for k in range(16)):
        f = [params["f085_%d" % k] for k in range(16)]
        src = "fit"
    else:
        recs = ring_runs([(k, vpark) for k in range(16)], rundir, "ring_bands", first=60e-9,
                         hold=50e-9, skip=25e-9)
        f = [r["f"] for r in recs]
        src = "ring"
    band = int(np.argmin([abs(x - FTARGET) for x in f]))
    return band, f, src


def fit_ring(band, f_park, rundir, vpark, kvf_guess=0.33):
    """f(vc) of one band around its lock point with the loop's loads: seven points from
    min(v_lock, vpark) - 0.08 V to max(v_lock, vpark) + 0.08 V (the run's span: park, lock and the
    step), fitted with a cubic in (vc - v_lock); three check points halfway between fit points and a
    repeat of the first point (its drift) give the interpolation error, ring_fit_err_pct, the worst
    relative error of the cubic at every point."""
    vl0 = vpark + (FTARGET - f_park) / (kvf_guess * f_park)
    for attempt in range(2):
        lo, hi = min(vl0, vpark) - 0.08, max(vl0, vpark) + 0.08
        fitv = list(np.linspace(lo, hi, 7))
        chkv = [(fitv[i] + fitv[i + 1]) / 2 for i in (0, 3, 5)]
        # in rising order (small vc steps: the ring's control path settles with a time constant
        # near 10 ns, and slowly after that), each read 50 ns after its step; the first point
        # again at the end, read 150 ns after the return
        order = sorted(range(10), key=lambda i: (fitv + chkv)[i])
        pts = [(band, (fitv + chkv)[i]) for i in order] + [(band, fitv[0])]
        recs = ring_runs(pts, rundir, "ring_fit%d" % attempt, hold=[90e-9] * 9 + [200e-9],
                         skip=[50e-9] * 9 + [150e-9])
        back = {i: recs[j] for j, i in enumerate(order)}
        fr, cr, rep = [back[i] for i in range(7)], [back[i] for i in range(7, 10)], recs[10]
        x = np.array([r["vc"] for r in fr])
        y = np.array([r["f"] for r in fr])
        p = np.polyfit(x - vl0, y, 3)
        rr = [r.real + vl0 for r in np.roots(p - np.array([0, 0, 0, FTARGET])) if abs(r.imag) < 1e-9]
        rr = [r for r in rr if lo <= r <= hi]
        if rr:
            break
        # the guess missed: centre on the cubic's extrapolation and run again
        vl0 = vl0 + (FTARGET - np.polyval(p, 0.0)) / np.polyval(np.polyder(p), 0.0)
    else:
        raise RunAError("band %d: no lock point near %.3f V" % (band, vl0))
    vl = min(rr, key=lambda r: abs(r - vl0))
    p = np.polyfit(x - vl, y, 3)
    err = [abs(np.polyval(p, r["vc"] - vl) / r["f"] - 1) * 100 for r in fr + cr]
    # the repeat of the first point: the transistor ring's own drift over the run (not the cubic's)
    drift = abs(rep["f"] / fr[0]["f"] - 1) * 100
    mid = min(fr + cr, key=lambda r: abs(r["vc"] - vl))
    if any(not np.isfinite(mid[k]) for k in ("d_ck_ck2r", "d_ck_ck2f", "d_ck2_ck4r", "d_ck2_ck4f")):
        raise RunAError("ring fit: the divider delays could not be measured")
    return {
        "band": band, "v_lock": vl, "poly": p, "f_lock": float(np.polyval(p, 0.0)),
        "kv": float(np.polyval(np.polyder(p), 0.0)), "err_pct": max(err), "drift_pct": drift,
        "settle_pct": max(r["settle_pct"] for r in fr + cr), "vmin": lo, "vmax": hi, "points": fr + cr + [rep],
        "d_ck_ck2r": mid["d_ck_ck2r"], "d_ck_ck2f": mid["d_ck_ck2f"],
        "d_ck2_ck4r": mid["d_ck2_ck4r"], "d_ck2_ck4f": mid["d_ck2_ck4f"],
    }


# ---------------------------------------------------------------------------------------------
# the behavioural ck4 as the sensing circuit sees it

CAL_TRIM = 40e-12


def calibrate_ck4(ring, code, veq_guess, rundir):
    """The sensing circuit's V_eq on the transistor divider and on the behavioural one: the
    behavioural ck4's fall moves by the time that makes them equal. The charge window follows ck4
    through the circuit's skewed input inverter, so equal delays at VDD/2 with other edges left
    V_eq 13 mV high at tt (build/run/veqcmp)."""
    figs = spicerun.run_deck(
        "benches/run_a_cal.sp", rundir, name="run_a_cal",
        params={"code": int(code), "vlo": "%.4f" % (veq_guess - 0.1), "dr2": "%.5g" % ring["d_ck_ck2r"],
                "df2": "%.5g" % ring["d_ck_ck2f"], "dr4": "%.5g" % ring["d_ck2_ck4r"],
                "df4": "%.5g" % ring["d_ck2_ck4f"], "dtrim": "%.5g" % CAL_TRIM},
        need=["veq_t", "veq_a", "veq_bb", "sph_min_v", "run_a_cal_done"])
    if not figs["sph_min_v"] >= spicerun.vdd() - 0.5:
        raise RunAError("run_a_cal: a spurious operating point (sph %.3f V)" % figs["sph_min_v"])
    slope = (figs["veq_a"] - figs["veq_bb"]) / CAL_TRIM
    if not slope > 0:
        raise RunAError("run_a_cal: V_eq does not follow the ck4 fall (%.4g, %.4g V)"
                        % (figs["veq_a"], figs["veq_bb"]))
    trim = (figs["veq_a"] - figs["veq_t"]) / slope
    if abs(trim) > 150e-12:
        raise RunAError("run_a_cal: the behavioural ck4 would move %.0f ps" % (trim * 1e12))
    return {"veq_t": figs["veq_t"], "veq_a": figs["veq_a"], "trim_s": trim}


# ---------------------------------------------------------------------------------------------
# steps 2-5: the loop deck

TREF = 1.0 / FREF
SETTLE_PERIODS, VOTE_PERIODS, SEARCH_STEPS = 12, 16, 4     # rtl/pemon.sv defaults; k = 3 (8, 4, 2, 1)
SPE_WAIT, SPE_PERIODS = 40, 16     # settled window: periods after the last code change, length
SPE_DRIFT_MAX = 0.3e-12            # s a period
TMAX = 40e-12          # largest time step of both decks (doc/blocks/run_a.md, Cost: 100 ps under-resolves the 40 ps edges)


def _release(ring, t_park, f0=FTARGET):
    """The release 4 ns before a feedback edge after t_park: before it the ring runs at f0 with its
    phase known, fb rising (ideal source) at theta = c4r + 32 m cycles."""
    c4r = 1 + (ring["d_ck_ck2f"] + ring["d_ck2_ck4r"]) * f0
    m = math.ceil((t_park * f0 - c4r) / N)
    tfb = (c4r + N * m) / f0
    return c4r, tfb, tfb - 4e-9


T_PARK = 0.2e-6        # A1's release: from the operating point vc is parked within 0.03 mV of the
                       # vcset tap from about 20 ns on (build/run/prof/op2, tt); the park is read
                       # over 0.05 us .. the release
T_LOAD = 0.11e-6       # A2: the stored code written just after the logic's reset (0.1 us)
T_PARK_A2 = 0.25e-6    # A2's release: the written code's current settled (the sensing circuit's
                       # mirror settles with a 25 ns time constant, doc/blocks/model.md)


def timeline_a1(ring, t_park=T_PARK, t_lock=2.0e-6):
    """A1: park until t_park, release with the reference's edge 2 ns before the feedback's, lock for
    t_lock (the before-trim error is read over its last 8 periods and checked against the 8
    before them: analyse_a1)."""
    f0 = FTARGET
    c4r, tfb, trel = _release(ring, t_park, f0)
    tr0 = (c4r / f0 - 2e-9) % TREF
    return {"f0": f0, "trel": trel, "tfb_first": tfb, "tr0": tr0, "tstop": trel + t_lock}


def timeline_a2(ring, t_park=T_PARK_A2, t_load=T_LOAD, start_periods=2, search_max=172, after=64,
                step_periods=26):
    """A2: the code written at t_load, vc held at the ring's 1 GHz point until the release at
    t_park (4 ns before a feedback edge, the reference's edge at the feedback's: zero offset), the
    search started start_periods later. The search's end, the step and the stop come from the
    logic (run_a_ctrl.sv); tstop is the end of the longest search pemon can make around a stored
    code (172 periods: steps 8, 4, 2, 1 and six codes of walk, each decision after its settling)
    plus the periods after it."""
    f0 = FTARGET
    c4r, tfb, trel = _release(ring, t_park, f0)
    tr0 = (c4r / f0) % TREF
    tstart = trel + start_periods * TREF
    tstop = tstart + (search_max + after + step_periods + 4) * TREF
    return {"f0": f0, "trel": trel, "tfb_first": tfb, "tr0": tr0, "tload": t_load,
            "tstart": tstart, "tstop": tstop}


def _select(text, part):
    """Keep the template's lines of one deck: '*A1* ' or '*A2* ' prefixes removed, the other's dropped."""
    out = []
    for line in text.splitlines():
        m = re.match(r"\*(A[12])\* ?(.*)$", line)
        if m:
            if m.group(1) == part:
                out.append(m.group(2))
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def write_deck(part, ring, tl, code, rundir, vvp=None, tmax=TMAX):
    """The deck of A1 (code: the reset code, as sources) or A2 (code: the stored code, written)."""
    text = _select(open(os.path.join(HERE, "run_a.sp")).read(), part)
    vdd = spicerun.vdd()
    p = ring["poly"]          # highest power first: k3 k2 k1 fl
    vals = {
        "tr0": tl["tr0"], "trel": tl["trel"], "trel2": tl["trel"] + 50e-12, "tstop": tl["tstop"],
        "f0": tl["f0"], "tmax": tmax,
        "vl": ring["v_lock"], "fl": p[3], "k1": p[2], "k2": p[1], "k3": p[0],
        "xlo": ring["vmin"] - ring["v_lock"], "xhi": ring["vmax"] - ring["v_lock"], "kv": ring["kv"],
        "dr2": ring["d_ck_ck2r"], "df2": ring["d_ck_ck2f"], "dr4": ring["d_ck2_ck4r"],
        "df4": ring["d_ck2_ck4f"],
    }
    if part == "A2":
        vals.update({"tload": tl["tload"], "tload2": tl["tload"] + 50e-12, "tstart": tl["tstart"],
                     "tstart2": tl["tstart"] + 50e-12, "vcpre": ring["v_lock"]})
        lv = ["vlv%d lv%d 0 %s" % (b, b, "%.4g" % vdd if (code >> b) & 1 else "0")
              for b in range(10)]
        text = text.replace("@lvsources@", "\n".join(lv)).replace("@vvp@", vvp)
    else:
        bits = ["vt%d t%d 0 %s" % (b, b, "%.4g" % vdd if (code >> b) & 1 else "0")
                for b in range(10)]
        text = text.replace("@bitsources@", "\n".join(bits))
    for k, v in vals.items():
        text = text.replace("@%s@" % k, "%.10g" % v)
    text = text.replace("@wave@", os.path.join(rundir, "run_%s_wave.txt" % part.lower()))
    left = re.findall(r"@\w+@", text)
    if left:
        raise RunAError("deck template: unfilled " + ", ".join(sorted(set(left))))
    return text


def compile_ctrl(rundir):
    vvp = os.path.join(rundir, "run_a_ctrl.vvp")
    src = [os.path.join(HERE, "run_a_ctrl.sv"), os.path.join(ROOT, "rtl", "pemon.sv")]
    for f in src:
        if not os.path.exists(f):
            raise RunAError("missing " + f)
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, capture_output=True, text=True)
    if r.returncode != 0:
        raise RunAError("iverilog: " + r.stderr.strip())
    return spicerun.cosim_path(vvp)


# ---------------------------------------------------------------------------------------------
# figures from the loop deck's waveform

def edge_pairs(t_ref, t_fb, t0, t1):
    """(ref edge, fb - ref) for each reference edge in [t0, t1), fb taken as the nearest fb edge."""
    out = []
    for r in t_ref[(t_ref >= t0) & (t_ref < t1)]:
        j = np.searchsorted(t_fb, r)
        cand = [t_fb[i] for i in (j - 1, j) if 0 <= i < len(t_fb)]
        if not cand:
            continue
        f = min(cand, key=lambda x: abs(x - r))
        if abs(f - r) < TREF / 2:
            out.append((r, f - r))
    return np.array(out).reshape(-1, 2)


def code_at(w, vdd, t):
    bits = [np.interp(t, w["time"], w["v(t%d)" % b]) > vdd / 2 for b in range(10)]
    return sum(int(bit) << b for b, bit in enumerate(bits))


def step_model(params, t, step_s, ring, icp, g, cp):
    """The model's phase error after the reference advances by step_s (s, fb - ref grows):
    model/loop.py's step_response when the model is given, else architecture.md's H(s) with the
    given Icp, Kv (this script's ring fit), G and Cp."""
    try:
        from model import loop as mloop
        if params:
            return np.asarray(mloop.step_response(params, N, t, step_s)), "model/loop.py"
    except ImportError:
        pass
    wn = math.sqrt(icp * ring["kv"] / (N * cp))
    zeta = g / cp / (2 * wn)
    return _step_eq(wn, zeta, t, step_s), "H(s)"


def _step_eq(wn, zeta, t, step_s):
    """E(s) = step/s (1 - H/N) = step (s + 2 zeta wn) / (s^2 + 2 zeta wn s + wn^2)."""
    t = np.asarray(t, dtype=float)
    s = zeta * wn
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta * zeta)
        return step_s * np.exp(-s * t) * (np.cos(wd * t) + s / wd * np.sin(wd * t))
    r = np.roots([1, 2 * zeta * wn, wn * wn]).real
    a = (r[0] + 2 * zeta * wn) / (r[0] - r[1])
    b = (r[1] + 2 * zeta * wn) / (r[1] - r[0])
    return step_s * (a * np.exp(r[0] * t) + b * np.exp(r[1] * t))


def analyse_a1(wave, tl, vdd):
    """A1's figures: the park, the start offset, the lock at the reset code and the before-trim
    error. That error is the mean fb - ref over the last 8 periods; it counts as settled when the
    mean of the 8 periods before them is within 20 ps + 1 % of it (else RunAError: the deck's lock
    time is too short for this corner)."""
    w = read_wrdata(wave)
    t = w["time"]
    fig = {}
    t_ref = crossings(t, w["v(ref_in)"], vdd / 2)
    t_fb = crossings(t, w["v(fb)"], vdd / 2)
    tend = t[-1]
    if tend < tl["tstop"] - 1e-9:
        raise RunAError("A1 ended at %.3f us, before its stop" % (tend * 1e6))
    # park: vc against the vcset divider's own tap (0.4723 VDD), 32 ns means from 0.05 us on
    tap = 0.4723 * vdd
    pulls = []
    for a in np.arange(0.05e-6, tl["trel"] - 32e-9, 32e-9):
        sel = (t >= a) & (t < a + 32e-9)
        pulls.append(abs(np.trapezoid(w["v(vc)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) - tap))
    if not pulls:
        raise RunAError("no park window")
    fig["vc_park_pull_mv"] = max(pulls) * 1e3
    fig["vc_park_v"] = float(np.interp(tl["trel"] - 1e-9, t, w["v(vc)"]))
    # the first comparison after the release
    r0 = t_ref[t_ref > tl["trel"]][0]
    f0 = t_fb[t_fb > tl["trel"]][0]
    fig["start_offset_ns"] = (f0 - r0) * 1e9
    # lock at the reset code: the last 16 reference periods
    tb = t_ref[t_ref < tend - 1e-9][-1]
    fb_lock = t_fb[(t_fb < tb)][-17:]
    if len(fb_lock) < 17:
        raise RunAError("too few feedback edges in A1")
    fout = 16 * N / (fb_lock[-1] - fb_lock[0])
    fig["fout_hz"] = fout
    fig["freq_error_ppm"] = abs(fout / FTARGET - 1) * 1e6
    pe = edge_pairs(t_ref, t_fb, tb - 16.5 * TREF, tb + 1e-12)
    if len(pe) < 16:
        raise RunAError("the phase error before trim could not be read (%d pairs)" % len(pe))
    last, before = float(np.mean(pe[-8:, 1])), float(np.mean(pe[-16:-8, 1]))
    fig["spe_before_trim_signed_ps"] = last * 1e12
    fig["spe_before_trim_ps"] = abs(last) * 1e12
    fig["spe_before_trim_settle_ps"] = abs(last - before) * 1e12
    if abs(last - before) > 20e-12 + 0.01 * abs(last):
        raise RunAError("the before-trim error has not settled by the end of A1: %.1f ps, the 8 "
                        "periods before %.1f ps" % (last * 1e12, before * 1e12))
    fig["vc_lock_reset_v"] = float(np.mean(w["v(vc)"][(t > tb - 8 * TREF) & (t < tb)]))
    fig["trim_code_reset"] = code_at(w, vdd, tb)
    vcr = w["v(vc)"][t > tl["trel"]]
    fig["a1_vc_min_v"] = float(vcr.min())
    fig["a1_vc_max_v"] = float(vcr.max())
    return fig


def analyse_a2(wave, ring, tl, code_written, params, vdd):
    """A2's figures: the stored code taken, the search, the after-trim error and spur, the step."""
    w = read_wrdata(wave)
    t = w["time"]
    fig = {}
    # the logic's events: the search's end (busy falls), the step (step_req), the stop (fin)
    bf = crossings(t, w["v(busy)"], vdd / 2, rising=False)
    bf = bf[bf > tl["tstart"]]
    if not len(bf):
        raise RunAError("the monitor's search did not end by %.3f us" % (t[-1] * 1e6))
    sr = crossings(t, w["v(stepd)"], vdd / 2)
    if not len(sr) or np.max(w["v(find)"]) < 0.75:        # the deck stops at 0.8 V
        raise RunAError("the run ended at %.3f us before its step and stop" % (t[-1] * 1e6))
    tl = dict(tl, tspur=bf[0], tstep=sr[0], tstop=t[-1])
    fig["trim_search_us"] = (tl["tspur"] - tl["tstart"]) * 1e6
    t_ref = crossings(t, w["v(ref_in)"], vdd / 2)
    t_fb = crossings(t, w["v(fb)"], vdd / 2)
    fig["vc_preset_v"] = float(np.interp(tl["trel"] - 1e-9, t, w["v(vc)"]))
    r0 = t_ref[t_ref > tl["trel"]][0]
    f0 = t_fb[t_fb > tl["trel"]][0]
    fig["start_offset_a2_ns"] = (f0 - r0) * 1e9
    fig["trim_code_written"] = code_written
    if code_at(w, vdd, tl["trel"]) != code_written:
        raise RunAError("the monitor did not take the written code %d" % code_written)
    fig["trim_code_run_a"] = code_at(w, vdd, tl["tspur"] + TREF / 2)
    fig["trim_code_model_error"] = abs(fig["trim_code_run_a"] - code_written)
    # last code change before the step
    grid = np.arange(tl["tstart"], tl["tstep"], TREF / 4)
    codes = np.array([code_at(w, vdd, x) for x in grid])
    moved = np.nonzero(codes[1:] != codes[:-1])[0]
    t_change = grid[moved[-1] + 1] if len(moved) else tl["tstart"]
    if len(set(codes[grid > tl["tspur"]])) != 1:
        raise RunAError("the trim code moved after the search: %s" % sorted(set(codes[grid > tl["tspur"]])))
    # settled window: 16 periods from 40 after the last change, later while it drifts
    pe_all = edge_pairs(t_ref, t_fb, t_change + SPE_WAIT * TREF, tl["tstep"] - 1e-12)
    best = None
    for k in range(len(pe_all) - SPE_PERIODS + 1):
        win = pe_all[k:k + SPE_PERIODS]
        slope = np.polyfit(np.arange(SPE_PERIODS), win[:, 1], 1)[0]
        if best is None or abs(slope) < abs(best[1]):
            best = (k, slope)
        if abs(slope) <= SPE_DRIFT_MAX:
            break
    if best is None:
        raise RunAError("no %d periods between %d after the last code change and the step"
                        % (SPE_PERIODS, SPE_WAIT))
    k, slope = best
    pe = pe_all[k:k + SPE_PERIODS]
    fig["spe_signed_ps"] = float(np.mean(pe[:, 1])) * 1e12
    fig["spe_ps"] = abs(fig["spe_signed_ps"])
    fig["spe_drift_ps"] = abs(slope) * 1e12
    fig["spe_window_periods"] = float((pe[0, 0] - t_change) / TREF)
    if abs(slope) > SPE_DRIFT_MAX:
        raise RunAError("the phase still drifts %.2f ps a period in the last window before the step "
                        "(at most %.1f)" % (abs(slope) * 1e12, SPE_DRIFT_MAX * 1e12))
    ta, tb = pe[0, 0], pe[0, 0] + SPE_PERIODS * TREF
    npts = 16 * 1024
    ts = ta + np.arange(npts) * (16 * TREF / npts)
    v = np.interp(ts, t, w["v(vc)"])
    v = v - np.polyval(np.polyfit(ts - ta, v, 1), ts - ta)
    spec = np.fft.rfft(v) / npts
    kmax = int(round(FTARGET / 4 / FREF))       # up to the /4 clock, 250 MHz: k = 1..8
    spurs = []
    for k in range(1, kmax + 1):
        a = 2 * abs(spec[16 * k])
        fig["ripple_h%d_uv" % k] = a * 1e6
        dbc = 20 * math.log10(max(ring["kv"] * a / (2 * k * FREF), 1e-30))
        fig["ref_spur_h%d_dbc" % k] = dbc
        spurs.append(dbc)
    fig["ref_spur_dbc"] = max(spurs)
    fig["vc_after_trim_v"] = float(np.mean(np.interp(ts, t, w["v(vc)"])))
    # the 500 ps reference step
    base = edge_pairs(t_ref, t_fb, tl["tstep"] - 8.5 * TREF, tl["tstep"])
    after = edge_pairs(t_ref, t_fb, tl["tstep"], tl["tstop"])
    if len(base) < 8 or len(after) < 20:
        raise RunAError("the step response could not be read")
    e0 = float(np.mean(base[:, 1]))
    tk = after[:, 0] - after[0, 0]
    resp = after[:, 1] - e0
    step = 500e-12
    cp = params.get("cp") if params else None
    icp = g = None
    try:
        from model import loop as mloop
        sol = mloop.solve(params, N) if params else None
        icp, g = (sol["icp"], sol["g"]) if sol else (None, None)
    except Exception:
        sol = None
    if not params:
        raise RunAError("no fitted parameters: the model's step response cannot be computed")
    model, src = step_model(params, tk, step, ring, icp, g, cp)
    fig["step_error_pct"] = float(np.max(np.abs(resp - model))) / step * 100
    fig["step_first_ps"] = resp[0] * 1e12
    # fn and zeta of the transistor waveform: least squares of the same form
    from scipy.optimize import least_squares

    def res(x):      # x = (fn in MHz, zeta); residual in ps
        return (_step_eq(2 * math.pi * 1e6 * x[0], x[1], tk, step) - resp) * 1e12
    best = None
    for fn0 in (0.5, 1.0, 2.0):
        for z0 in (0.3, 0.7):
            r = least_squares(res, [fn0, z0], bounds=([0.02, 0.02], [20.0, 3.0]))
            if best is None or r.cost < best.cost:
                best = r
    fig["fn_run_a_mhz"] = best.x[0]
    fig["zeta_run_a"] = best.x[1]
    fig["step_fit_rms_ps"] = math.sqrt(2 * best.cost / len(tk))
    if sol:
        fig["fn_model_mhz"] = sol["fn"] / 1e6
        fig["zeta_model"] = sol["zeta"]
    vcr = w["v(vc)"][t > tl["trel"]]
    fig["a2_vc_min_v"] = float(vcr.min())
    fig["a2_vc_max_v"] = float(vcr.max())
    return fig, {"tk": tk, "resp": resp, "model": model, "model_src": src}


def _wave_end(path):
    with open(path, "rb") as f:
        f.seek(-2, 2)
        while f.read(1) != b"\n":
            f.seek(-2, 1)
        return float(f.readline().split()[0])


def run(params, rundir):
    """Run A at the corner of the environment (SIGNOFF_CORNER, or signoff's header); params is
    model/fit.py's dict (None: the band from a transistor run of the bands, and no model figures).
    Returns the figures; raises RunAError when they cannot be had."""
    import time
    rundir = os.path.abspath(rundir)
    os.makedirs(rundir, exist_ok=True)
    vdd = spicerun.vdd()
    vpark = 0.4723 * vdd
    fig = {}
    t0 = time.time()
    sol = None
    if params:
        from model import loop as mloop
        sol = mloop.solve(params, N)
        band, f_park = sol["band"], params["f085_%d" % sol["band"]]
        # the fit's f085 is at 0.85 V; move it to the park voltage with the fit's Kv
        f_park += params["kv_%d" % band] * (vpark - 0.85)
    else:
        band, fb, _ = choose_band(None, rundir, vpark)
        f_park = fb[band]
    ring = fit_ring(band, f_park, rundir, vpark)
    fig["band_run_a"] = band
    fig["ring_fit_err_pct"] = ring["err_pct"]
    fig["ring_drift_pct"] = ring["drift_pct"]
    fig["kv_hz_per_v"] = ring["kv"]
    fig["v_lock_ring_v"] = ring["v_lock"]
    fig["ring_fit_minutes"] = (time.time() - t0) / 60
    if not sol:
        raise RunAError("no fitted parameters: no predicted trim code to write")
    # stored calibration: the model's balance code at the fitted ring's 1 GHz point
    code = int(mloop.trim_code(params, N, ring["v_lock"])[0])
    t1 = time.time()
    cal = calibrate_ck4(ring, code, mloop.veq(params, N, code), rundir)
    ring["d_ck2_ck4f"] -= cal["trim_s"]
    fig["cal_veq_divider_v"] = cal["veq_t"]
    fig["cal_veq_behavioural_v"] = cal["veq_a"]
    fig["ck4_fall_trim_ps"] = cal["trim_s"] * 1e12
    fig["cal_minutes"] = (time.time() - t1) / 60
    tl1, tl2 = timeline_a1(ring), timeline_a2(ring)
    vvp = compile_ctrl(rundir)
    decks = {"A1": write_deck("A1", ring, tl1, 512, rundir),
             "A2": write_deck("A2", ring, tl2, code, rundir, vvp)}
    state = {"ring": {k: (list(v) if isinstance(v, np.ndarray) else v) for k, v in ring.items()
                      if k != "points"}, "timeline_a1": tl1, "timeline_a2": tl2, "code": code}
    # A1 and A2 side by side, one ngspice thread each
    from concurrent.futures import ThreadPoolExecutor

    def one(part):
        ta = time.time()
        name = "run_" + part.lower()
        # A2 is the loop bench's longest path; A1 (and run B beside them) yield the core to it
        figs = spicerun.run_deck(decks[part], rundir, name=name,
                                 need=["run_a_done", "sph_start_v", "vn_start_v"], timeout=4 * 3600,
                                 nice=5 if part == "A1" else 0)
        # a transient that stops ("timestep too small") still runs the control section's last lines
        if "Timestep too small" in open(os.path.join(rundir, name + ".out"), errors="replace").read():
            raise RunAError("%s stopped: time step too small (%s.out)" % (part, name))
        # the operating point's two known traps (the deck's .nodeset and .ic lines): the sensing circuit's
        # mirror source sph within 0.5 V under vdd, the bias core's vn away from zero current
        if not (vdd - 0.5 <= figs["sph_start_v"] <= vdd and figs["vn_start_v"] > 0.3):
            raise RunAError("%s started from a spurious operating point: sph %.4g V, vn %.4g V"
                            % (part, figs["sph_start_v"], figs["vn_start_v"]))
        return part, (time.time() - ta) / 60
    t1 = time.time()
    with ThreadPoolExecutor(max_workers=2) as ex:
        mins = dict(ex.map(one, ["A1", "A2"]))
    import json
    with open(os.path.join(rundir, "run_a_state.json"), "w") as f:
        json.dump(state, f, indent=1, default=float)
    fig["loop_deck_minutes"] = (time.time() - t1) / 60          # wall time, the two side by side
    for part in ("A1", "A2"):
        x = part.lower()
        fig[x + "_deck_minutes"] = mins[part]
        fig[x + "_deck_us"] = _wave_end(os.path.join(rundir, "run_%s_wave.txt" % x)) * 1e6
        fig[x + "_min_per_us"] = mins[part] / fig[x + "_deck_us"]
    fig["loop_deck_us"] = fig["a1_deck_us"] + fig["a2_deck_us"]
    fig["loop_deck_min_per_us"] = (mins["A1"] + mins["A2"]) / fig["loop_deck_us"]
    fig.update(analyse_a1(os.path.join(rundir, "run_a1_wave.txt"), tl1, vdd))
    figs, curves = analyse_a2(os.path.join(rundir, "run_a2_wave.txt"), ring, tl2, code, params, vdd)
    fig.update(figs)
    fig["vc_min_v"] = min(fig["a1_vc_min_v"], fig["a2_vc_min_v"])
    fig["vc_max_v"] = max(fig["a1_vc_max_v"], fig["a2_vc_max_v"])
    fig["run_a_minutes"] = (time.time() - t0) / 60
    with open(os.path.join(rundir, "step.txt"), "w") as f:
        f.write("# t_s response_s model_s (%s)\n" % curves["model_src"])
        for a, b, c in zip(curves["tk"], curves["resp"], curves["model"]):
            f.write("%.6e %.6e %.6e\n" % (a, b, c))
    return fig


def main(argv):
    import argparse
    ap = argparse.ArgumentParser(description="run A of the loop bench (see the module's text)")
    ap.add_argument("rundir")
    ap.add_argument("--params", help="parameter file of model/fit.py (default: run the fit here)")
    ap.add_argument("--analyse-only", action="store_true",
                    help="read the figures again from RUNDIR's waveform of an earlier run (no simulation)")
    a = ap.parse_args(argv)
    if a.analyse_only:
        import json
        from model import fit as mfit
        st = json.load(open(os.path.join(a.rundir, "run_a_state.json")))
        ring = st["ring"]
        ring["poly"] = np.array(ring["poly"])
        params = mfit.read_params(a.params) if a.params else None
        rd = os.path.abspath(a.rundir)
        figs = analyse_a1(os.path.join(rd, "run_a1_wave.txt"), st["timeline_a1"], spicerun.vdd())
        f2, _ = analyse_a2(os.path.join(rd, "run_a2_wave.txt"), ring, st["timeline_a2"], st["code"],
                           params, spicerun.vdd())
        figs.update(f2)
        for k, v in figs.items():
            print("%s = %.6g" % (k, v))
        return 0
    try:
        if a.params:
            from model import fit as mfit
            params = mfit.read_params(a.params)
        else:
            from model import fit as mfit
            params = mfit.fit(os.path.join(a.rundir, "fit"))
        figs = run(params, a.rundir)
    except (RunAError, spicerun.SpiceError, subprocess.TimeoutExpired, ImportError) as e:
        print("run_a: FAILED: %s" % e)
        return 1
    except Exception as e:  # a fit or model error is a failure too, never a figure
        print("run_a: FAILED: %s: %s" % (type(e).__name__, e))
        return 1
    for k, v in figs.items():
        print("%s = %.6g" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

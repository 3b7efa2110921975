#!/usr/bin/env python3
# ---- run_b.py  ten periods of the transistor loop in lock ----------------------------------------
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import spicerun  # noqa: E402

N = 32
FREF = 31.25e6
TREF = 1.0 / FREF
DRIFT_MAX_PS = 20.0
T_TRIM = 0.35e-6       # the loop deck's trim on the held loop ends here; the release follows it (see
                       # benches/run_b_loop.sp: from the operating point the sensing circuit's mirror
                       # settles with a 25 ns time constant; the first window starts at 0.206 us)
T_RING = T_TRIM + 0.08e-6   # the ring search reads 300 periods from here, where the loop's ten
                            # reference periods start (the release near T_TRIM + 70 ns)
W_MON = 6
MON_RTL = ["benches/run_b_mon.sv", "rtl/fmon.sv", "rtl/ck16cnt.sv", "rtl/friar_sync.sv",
           "rtl/friar_rstsync.sv"]
CELLS = ["ring", "div4_tspc", "div678", "div4_mon", "pfd", "bbpd", "cp", "bias", "ssc",
         "cp_mim", "vcset", "vcmon", "outbuf"]


class RunBError(RuntimeError):
    pass


def read_params(params):
    """The fit's parameters as a dict of floats (text values dropped), from a dict or a file."""
    if params is None:
        return {}
    if isinstance(params, dict):
        return params
    out = {}
    for line in open(params):
        s = line.split("#", 1)[0].split()
        if len(s) >= 2:
            try:
                out[s[0]] = float(s[1])
            except ValueError:
                pass
    return out


NICE = 5    # run B is not the loop bench's longest path (run A's A2 is): its decks yield the core


def _run(deck_text, rundir, name, params=None, need=(), timeout=3600):
    try:
        return spicerun.run_deck(deck_text, rundir, params=params, name=name, need=need,
                                 timeout=timeout, nice=NICE)
    except (spicerun.SpiceError, subprocess.TimeoutExpired) as e:
        raise RunBError(str(e))


def _template(name):
    return open(os.path.join(ROOT, "benches", name)).read()


def _last(log, key):
    """All values printed under key in a deck's log, in order."""
    vals = []
    for line in open(log, errors="replace"):
        m = spicerun.FIGURE.match(line)
        if m and m.group(1) == key:
            vals.append(float(m.group(2)))
    return vals


# ---- step 1: band and vc
def ring_f085(band, rundir):
    figs = _run(_template("run_b_ring.sp"), rundir, "ring_scan_b%02d" % band,
                params={"band": band, "vca": 0.85, "vcb": 0.80, "tol_ppm": 1e9},
                need=["ring_f_hz"])
    return figs["ring_f_hz"]


def choose_band(p, rundir, out):
    keys = ["f085_%d" % k for k in range(16)]
    if all(k in p for k in keys):
        f = [p[k] for k in keys]
        band = int(np.argmin([abs(x - 1e9) for x in f]))
        out["band_source_fit"] = 1
        return band
    # binary search at vc = 0.85 V, then the neighbour across 1 GHz; keep the nearer (R4)
    code, seen = 0, {}
    for bit in (8, 4, 2, 1):
        t = code + bit
        seen[t] = ring_f085(t, rundir)
        if seen[t] < 1e9:
            code = t
    last = code if code in seen else code + 1
    if last not in seen:
        seen[last] = ring_f085(last, rundir)
    nb = last + 1 if seen[last] < 1e9 else last - 1
    nb = max(0, min(15, nb))
    if nb not in seen:
        seen[nb] = ring_f085(nb, rundir)
    band = min(seen, key=lambda b: abs(seen[b] - 1e9))
    out["band_source_fit"] = 0
    return band


def ring_try(band, vc, rundir, name):
    """One transient of benches/run_b_ring.sp at vc (tol_ppm huge: one try); the ring's frequency."""
    figs = _run(_template("run_b_ring.sp"), rundir, name,
                params={"band": band, "vca": "%.6f" % vc, "vcb": "%.6f" % (vc - 0.02), "tol_ppm": 1e9,
                        "tm": "%.5gn" % (T_RING * 1e9), "tring": "%.5gn" % ((T_RING + 0.35e-6) * 1e9)},
                need=["ring_f_hz"])
    return figs["ring_f_hz"]


def ring_vc(band, p, rundir, tol_ppm=100.0, max_tries=8):
    """The vc that puts the ring at 1.0 GHz within tol_ppm: two tries side by side (the fit's
    quadratic f(vc) of the band, and 12 mV below it), then secant steps one at a time, kept inside
    the bracket (f rises with vc). Returns vc_bisect_v, ring_err_ppm and ring_tries."""
    from concurrent.futures import ThreadPoolExecutor
    ft = 1e9
    va = 0.80
    if p.get("f085_%d" % band) and p.get("kv_%d" % band):
        import loop as mloop
        va, _ = mloop.ring_vc(p, band, ft)
    va = min(1.3, max(0.3, va))
    vb = va - 0.012
    with ThreadPoolExecutor(max_workers=2) as ex:
        fa, fb = ex.map(lambda a: ring_try(band, a[0], rundir, a[1]), [(va, "ring_vc1"), (vb, "ring_vc2")])
    pts = [(va, fa), (vb, fb)]
    lo, hi = 0.0, spicerun.vdd()
    for v, f in pts:
        if f < ft:
            lo = max(lo, v)
        else:
            hi = min(hi, v)
    while True:
        best = min(pts, key=lambda q: abs(q[1] / ft - 1))
        if abs(best[1] / ft - 1) * 1e6 < tol_ppm:
            return {"vc_bisect_v": best[0], "ring_err_ppm": abs(best[1] / ft - 1) * 1e6,
                    "ring_tries": len(pts)}
        if len(pts) >= max_tries:
            raise RunBError("ring search: no vc within %.0f ppm of 1.0 GHz in %d tries (best %.0f ppm)"
                            % (tol_ppm, len(pts), abs(best[1] / ft - 1) * 1e6))
        (v1, f1), (v2, f2) = pts[-1], pts[-2]
        vs = v1 + (ft - f1) * (v1 - v2) / (f1 - f2) if f1 != f2 else 0.5 * (lo + hi)
        if not lo < vs < hi:
            vs = 0.5 * (lo + hi)
        f = ring_try(band, vs, rundir, "ring_vc%d" % (len(pts) + 1))
        pts.append((vs, f))
        if f < ft:
            lo = max(lo, vs)
        else:
            hi = min(hi, vs)


# ---- step 2: trim
def ssc_trim(vc, rundir, start=None):
    """The sensing circuit's own search, from the caller's code (the model's) when given."""
    c0 = 512 if start is None else min(1023, max(0, int(start)))
    figs = _run(_template("run_b_ssc.sp"), rundir, "ssc_trim",
                params={"vcv": "%.6f" % vc, "cstart": c0},
                need=["trim_code_run_b", "ssc_i_na", "ssc_lsb_na"])
    return figs


# ---- step 3: operating point and the loop
def pll_core_text():
    """spice/pll_core.spice with a 0 V source (vmcp) between the pump's output and vc."""
    src = open(os.path.join(ROOT, "spice", "pll_core.spice")).read()
    out, done = [], False
    for line in src.splitlines():
        if re.match(r"^xcp\s", line):
            f = line.split()
            if f[5] != "vc":
                raise RunBError("spice/pll_core.spice: the pump's fifth port is not vc: " + line)
            f[5] = "vc_cp"
            out.append(" ".join(f))
            out.append("vmcp vc_cp vc 0")
            done = True
        else:
            out.append(line)
    if not done:
        raise RunBError("spice/pll_core.spice: no pump instance xcp")
    return "\n".join(out)


def compile_monitor(rundir):
    vvp = os.path.join(os.path.abspath(rundir), "run_b_mon.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + MON_RTL, cwd=ROOT,
                       capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(vvp):
        raise RunBError("iverilog failed on the monitor RTL: " + (r.stderr or r.stdout)[-500:])
    return spicerun.cosim_path(vvp)


def _integral(y, x):
    """Trapezoidal integral of y over x."""
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), by linear interpolation."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def loop_run(band, vc, code, lsb_na, rundir, vdd):
    vvp = compile_monitor(rundir)
    wave = os.path.join(os.path.abspath(rundir), "run_b_wave.txt")
    text = (_template("run_b_loop.sp")
            .replace("* @@PLL_CORE@@", pll_core_text())
            .replace("@@WAVE@@", wave))
    tend = T_TRIM + 0.44e-6
    if os.path.exists(wave):
        os.remove(wave)
    figs = _run(text, rundir, "loop",
                params={"band": band, "vcpre": "%.6f" % vc, "code": int(code),
                        "lsb": "%.4gn" % lsb_na, "tstp": "%.5gn" % (T_TRIM * 1e9),
                        "tend": "%.5gn" % (tend * 1e9)},
                need=["run_b_loop_done", "ref_edge1_s", "release_s", "trim_code_loop",
                      "hold_i_na_0", "hold_i_na_1", "hold_i_na_final", "sph_start_v",
                      "vn_start_v"], timeout=5400)
    # the operating point's two known traps (the deck's .nodeset lines)
    if not (vdd - 0.5 <= figs["sph_start_v"] <= vdd and figs["vn_start_v"] > 0.3):
        raise RunBError("the loop started from a spurious operating point: sph %.4g V, vn %.4g V"
                        % (figs["sph_start_v"], figs["vn_start_v"]))
    if not os.path.exists(wave):
        raise RunBError("run_b_loop wrote no waveforms")
    return figs, analyse(wave, figs, vdd, rundir, vvp)


def _pwl(t, v, vh, tend):
    """PWL text replaying v's crossings of vh as 50 ps ramps between 0 and 1.8 V."""
    lo, hi = 0.0, 1.8
    up = list(crossings(t, v, vh, True))
    dn = list(crossings(t, v, vh, False))
    ev = sorted([(x, hi) for x in up] + [(x, lo) for x in dn])
    level = hi if v[0] > vh else lo
    pts = [(0.0, level)]
    for x, new in ev:
        if x - 25e-12 <= pts[-1][0]:
            continue
        pts.append((x - 25e-12, level))
        pts.append((x + 25e-12, new))
        level = new
    pts.append((tend, level))
    out = []
    for i in range(0, len(pts), 6):
        out.append(" ".join("%.6e %.3g" % p for p in pts[i:i + 6]))
    return "\n+ ".join(out)


def monitor_replay(t, col, vdd, rundir, vvp):
    """The RTL monitor's count of the loop run's transistor ck16 (benches/run_b_mon.sp)."""
    vh = vdd / 2
    tend = t[-1]
    text = (_template("run_b_mon.sp")
            .replace("@@REF@@", _pwl(t, col["ref"], vh, tend))
            .replace("@@CK16@@", _pwl(t, col["ck16"], vh, tend))
            .replace("@@GO@@", _pwl(t, vdd - col["rst"], vh, tend))
            .replace("@@MON_VVP@@", vvp)
            .replace("@@TEND@@", "%.6e" % tend))
    return _run(text, rundir, "monitor", need=["fmon_count", "fmon_done_ns"], timeout=600)


def analyse(wave, lf, vdd, rundir, vvp):
    d = np.loadtxt(wave)
    names = ["fb", "ref", "ck", "ck16", "icp", "idd", "vc", "rst"]
    if d.ndim != 2 or d.shape[1] != 2 * len(names):
        raise RunBError("run_b_wave.txt: %s columns, expected %d" % (d.shape, 2 * len(names)))
    t = d[:, 0]
    col = {n: d[:, 2 * i + 1] for i, n in enumerate(names)}
    vh = vdd / 2
    tr = crossings(t, col["ref"], vh)
    tf = crossings(t, col["fb"], vh)
    e1 = lf["ref_edge1_s"]
    tr = tr[tr > e1 - 2e-9]
    if len(tr) < 11:
        raise RunBError("only %d reference edges after the release (11 needed)" % len(tr))
    tr = tr[:11]
    # the feedback edge paired with each reference edge: the nearest one
    dfr = []
    for x in tr:
        if len(tf) == 0:
            raise RunBError("no feedback edges")
        j = int(np.argmin(np.abs(tf - x)))
        if abs(tf[j] - x) > TREF / 2:
            raise RunBError("no feedback edge within half a period of a reference edge")
        dfr.append(tf[j] - x)
    dfr = np.array(dfr)
    out = {}
    k = np.arange(6)
    first = dfr[:6]
    out["spe_start_ps"] = abs(first.mean()) * 1e12
    out["spe_start_signed_ps"] = first.mean() * 1e12
    slope = np.polyfit(k, first, 1)[0]
    out["drift_ps_per_period"] = abs(slope) * 1e12
    out["drift_signed_ps_per_period"] = slope * 1e12
    out["start_offset_ps"] = dfr[0] * 1e12
    # the step: reference edge 7 (index 6) comes 500 ps early
    out["ref_step_ps"] = ((tr[6] - tr[5]) - TREF) * 1e12
    if abs(out["ref_step_ps"] + 500) > 50:
        raise RunBError("reference edge 7 moved by %.0f ps, not -500 ps" % out["ref_step_ps"])
    out["fb_minus_ref_after_step_ps"] = dfr[6] * 1e12

    def charge(ta, tb):
        m = (t >= ta) & (t <= tb)
        if m.sum() < 10:
            raise RunBError("too few time points to integrate the pump current")
        return _integral(col["icp"][m], t[m])

    out["correction_fc"] = charge(tr[6] - 1e-9, tr[6] - 1e-9 + TREF) * 1e15
    base = [charge(tr[i] - 1e-9, tr[i] - 1e-9 + TREF) for i in range(5)]
    out["pump_charge_before_fc"] = float(np.mean(base)) * 1e15
    # ring edges over the ten periods
    tck = crossings(t, col["ck"], vh)
    nck = int(((tck >= tr[0]) & (tck < tr[10])).sum())
    out["ring_edges"] = nck
    out["cycle_count_error"] = abs(nck - 10 * N)
    # the RTL monitor's count of this run's ck16 (Icarus through d_cosim, the edges replayed)
    mf = monitor_replay(t, col, vdd, rundir, vvp)
    cnt = int(round(mf["fmon_count"]))
    out["fmon_count"] = cnt
    out["fmon_done_ns"] = mf["fmon_done_ns"]
    out["fmon_count_error"] = abs(cnt - N * W_MON // 16)
    # ck16 edges over the monitor's six periods (edges 2-8), counted here, for comparison
    t16 = crossings(t, col["ck16"], vh)
    out["ck16_edges_6_periods"] = int(((t16 >= tr[1]) & (t16 < tr[7])).sum())
    m = (t >= tr[0]) & (t <= tr[10])
    out["power_mw"] = -_integral(col["idd"][m], t[m]) / (t[m][-1] - t[m][0]) * vdd * 1e3
    out["vc_start_v"] = float(np.interp(tr[0], t, col["vc"]))
    out["vc_end_v"] = float(np.interp(tr[10], t, col["vc"]))
    out["release_to_end_ns"] = (t[-1] - lf["release_s"]) * 1e9
    return out


def run(params, rundir, band=None, code=None):
    """Run B at the corner of the environment; returns its figures. Raises RunBError."""
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    os.makedirs(rundir, exist_ok=True)
    p = read_params(params)
    vdd = spicerun.vdd()
    out = {}
    if band is None:
        band = choose_band(p, rundir, out)
    band = int(band)
    out["band"] = band
    rf = ring_vc(band, p, rundir)
    vc = rf["vc_bisect_v"]
    out["vc_bisect_v"] = vc
    out["ring_err_ppm"] = rf["ring_err_ppm"]
    out["ring_tries"] = rf["ring_tries"]
    if rf["ring_err_ppm"] > 200:
        raise RunBError("ring search ended %.0f ppm off (0.02 %% allowed)" % rf["ring_err_ppm"])
    sf = ssc_trim(vc, rundir, start=code)
    out["trim_code_run_b"] = int(sf["trim_code_run_b"])
    out["ssc_i_na"] = sf["ssc_i_na"]
    out["ssc_lsb_na"] = sf["ssc_lsb_na"]
    if code is not None:
        out["trim_code_given"] = int(code)
    lf, fig = loop_run(band, vc, out["trim_code_run_b"], sf["ssc_lsb_na"], rundir, vdd)
    out["trim_code_loop"] = int(lf["trim_code_loop"])
    for k in ("hold_i_na_0", "hold_i_na_1", "hold_i_na_final"):
        out[k] = lf[k]
    out["fb_period_preset_ps"] = lf["fb_period_preset_s"] * 1e12
    out["ref_driver_delay_ps"] = lf["ref_driver_delay_s"] * 1e12
    out.update(fig)
    if out["drift_ps_per_period"] > DRIFT_MAX_PS:
        out["run_b_failed"] = 1
        raise RunBError("fb drifts %.1f ps a period against the reference (limit %.0f ps): run B "
                        "did not start in lock" % (out["drift_ps_per_period"], DRIFT_MAX_PS), out)
    return out


def main():
    ap = argparse.ArgumentParser(description="run B of the loop bench")
    ap.add_argument("rundir")
    ap.add_argument("--band", type=int)
    ap.add_argument("--code", type=int)
    ap.add_argument("--params")
    a = ap.parse_args()
    try:
        figs = run(a.params, a.rundir, band=a.band, code=a.code)
    except RunBError as e:
        print("run_b: FAILED: %s" % e.args[0], file=sys.stderr)
        if len(e.args) > 1:
            for k, v in e.args[1].items():
                print("# %s %s" % (k, v), file=sys.stderr)
        sys.exit(1)
    except (OSError, ValueError, spicerun.SpiceError) as e:
        print("run_b: FAILED: %s: %s" % (type(e).__name__, e), file=sys.stderr)
        sys.exit(1)
    for k, v in figs.items():
        print("%s = %s" % (k, ("%d" % v) if isinstance(v, int) else ("%.6g" % v)))


if __name__ == "__main__":
    main()

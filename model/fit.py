#!/usr/bin/env python3
# ---- fit.py  model parameters from the block benches at a corner ------------------------------
import hashlib
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

FREF = 31.25e6
RATIOS = (24, 28, 32)
CODES = (0, 512, 1023)
# the codes of fit_ssc_tb's V_eq and G0 points (V_eq bends near the top codes at ss and G0 has a
# hump near code 800: three codes missed them by tens of mV and about 10 %)
SSC_CODES = {n: (0, 256, 512, 768, 1023) for n in RATIOS}
DAC_FILE = "fit_dac_32.txt"      # fit_dac_tb: code and Issc at N = 32 (A), a line each
DAC_PARTS = 8                    # runs of fit_dac_tb side by side
DAC_STEP = 1024 // DAC_PARTS
NBANDS = 16


class FitError(RuntimeError):
    pass


def _need(figs, deck, keys):
    miss = [k for k in keys if k not in figs]
    if miss:
        raise FitError("%s printed no %s" % (deck, ", ".join(miss)))


def _run(deck, rundir, name=None, params=None, text=None):
    t0 = time.time()
    name = name or deck
    folder = os.path.abspath(os.path.join(rundir, name))
    if text is None:
        text = open(os.path.join(spicerun.ROOT, "benches", "blocks", deck + ".sp")).read()
    try:
        figs = spicerun.run_deck(text.replace("@@RUNDIR@@", folder), folder, params=params,
                                 name=deck)
    except spicerun.SpiceError as e:
        raise FitError(str(e))
    return name, figs, time.time() - t0


def ring_params(f):
    p = {}
    for k in range(NBANDS):
        keys = ["f_%d_%s" % (k, v) for v in ("075", "085", "095")]
        _need(f, "fit_ring_tb", keys)
        f075, f085, f095 = (f[x] for x in keys)
        if not (f075 < f085 < f095):
            raise FitError("band %d: frequency not rising with vc (%.4g %.4g %.4g Hz)" % (k, f075, f085, f095))
        p["f085_%d" % k] = f085
        p["kv_%d" % k] = (f095 - f075) / 0.2
        p["kv2_%d" % k] = (f095 + f075 - 2 * f085) / 0.02
    for k in range(1, NBANDS):
        if p["f085_%d" % k] <= p["f085_%d" % (k - 1)]:
            raise FitError("bands %d and %d not in order at 0.85 V" % (k - 1, k))
    return p


def ssc_params(fs, fm):
    p = {}
    rows = []
    for n in RATIOS:
        for c in SSC_CODES[n]:
            _need(fs, "fit_ssc_tb", ["veq_%d_%d" % (n, c), "g0_%d_%d" % (n, c)])
            veq, g0 = fs["veq_%d_%d" % (n, c)], fs["g0_%d_%d" % (n, c)]
            if not (0.0 < veq < 2.0 and g0 > 0):
                raise FitError("sensing circuit N = %d code %d out of range: V_eq %.3g V, G0 %.3g S"
                               % (n, c, veq, g0))
            p["ssc_veq_%d_%d" % (n, c)] = veq
            p["ssc_g0_%d_%d" % (n, c)] = g0
        # the straight-line Vx model (the real-number models): the three codes with Issc measured
        for c in CODES:
            _need(fm, "fit_misc_tb", ["issc_%d_%d" % (n, c)])
            i = fm["issc_%d_%d" % (n, c)]
            if not i > 0:
                raise FitError("sensing circuit N = %d code %d: Issc %.3g A" % (n, c, i))
            rows.append((i * 2.0 / (n * FREF), fs["veq_%d_%d" % (n, c)]))
        p["ssc_i_%d" % n] = fm["issc_%d_512" % n]
    a = np.array([[r[0], 1.0] for r in rows])
    b = np.array([r[1] for r in rows])
    (inv_cx, vx0), *_ = np.linalg.lstsq(a, b, rcond=None)
    if inv_cx <= 0:
        raise FitError("sensing circuit: V_eq does not rise with Issc (1/Cx = %.3g)" % inv_cx)
    p["ssc_cx"] = 1.0 / inv_cx
    p["ssc_vx0"] = vx0
    p["ssc_fit_rms_v"] = float(np.sqrt(np.mean((a @ np.array([inv_cx, vx0]) - b) ** 2)))
    p["ssc_lsb"] = float(np.mean([(fm["issc_%d_1023" % n] - fm["issc_%d_0" % n]) / 1023 / fm["issc_%d_512" % n]
                                  for n in RATIOS]))
    return p


# A V_eq point that leaves both the quadratic through its ratio's other four codes and the other
# two ratios at its code by more than this is measured again at reltol 1e-4 (fit_ssc_tb runs at
# 1e-3 for its cost; at tt, N = 32, code 512 that read 22 mV high where 1e-4 and every neighbour
# agree: doc/failures.md, "Loop gain at ff, 125 C")
VEQ_OUTLIER_V = 0.010


def veq_outliers(fs):
    """(N, code) of fit_ssc_tb's interior V_eq points that look like a numerical outlier."""
    out = []
    codes = SSC_CODES[RATIOS[0]]
    for n in RATIOS:
        for i, c in enumerate(codes[1:-1], 1):
            keys = ["veq_%d_%d" % (n, k) for k in codes]
            _need(fs, "fit_ssc_tb", keys + ["veq_%d_%d" % (m, c) for m in RATIOS])
            xs = [k for j, k in enumerate(codes) if j != i]
            ys = [fs["veq_%d_%d" % (n, k)] for k in xs]
            loo = fs["veq_%d_%d" % (n, c)] - float(np.polyval(np.polyfit(xs, ys, 2), c))
            others = [fs["veq_%d_%d" % (m, c)] for m in RATIOS if m != n]
            cross = fs["veq_%d_%d" % (n, c)] - sum(others) / len(others)
            if abs(loo) > VEQ_OUTLIER_V and abs(cross) > VEQ_OUTLIER_V and loo * cross > 0:
                out.append((n, c))
    return out


def ssc_text(n=None, c=None, reltol=None):
    """fit_ssc_tb's text for one ratio (n), one code (c) or a finer reltol; None keeps the deck's."""
    text = open(os.path.join(spicerun.ROOT, "benches", "blocks", "fit_ssc_tb.sp")).read()
    reps = []
    if n is not None:
        reps.append(("foreach nr 24 28 32", "foreach nr %d" % n))
    if c is not None:
        reps.append(("foreach cd 0 256 512 768 1023", "foreach cd %d" % c))
    if reltol is not None:
        reps.append((".options reltol=1e-3", ".options reltol=%g" % reltol))
    for a, b in reps:
        if text.count(a) != 1:
            raise FitError("fit_ssc_tb: no single line %r to set" % a)
        text = text.replace(a, b)
    return text


def remeasure_veq(rundir, n, c):
    """fit_ssc_tb at one ratio and code, reltol 1e-4: (V_eq, G0)."""
    folder = os.path.abspath(os.path.join(rundir, "fit_ssc_tb_%d_%d" % (n, c)))
    try:
        figs = spicerun.run_deck(ssc_text(n, c, 1e-4), folder, name="fit_ssc_tb",
                                 need=("veq_%d_%d" % (n, c), "g0_%d_%d" % (n, c)))
    except spicerun.SpiceError as e:
        raise FitError(str(e))
    return figs["veq_%d_%d" % (n, c)], figs["g0_%d_%d" % (n, c)]


def cp_params(fc):
    """The pump's charge a reference period at zero phase error, with the PFD running."""
    keys = ["q0_fc_0v65", "q0_fc_0v85", "q0_fc_1v05"]
    _need(fc, "fit_cp_tb", keys)
    p = {}
    for k, v in zip(keys, (65, 85, 105)):
        if not abs(fc[k]) < 20:
            raise FitError("fit_cp_tb: %s = %.3g fC out of range" % (k, fc[k]))
        p["cp_q0_%03d" % v] = fc[k] * 1e-15
    return p


def dac_params(figs, rundirs):
    """Issc of every trim code at N = 32, from the all-codes runs' files."""
    rows = []
    for fd, rundir in zip(figs, rundirs):
        _need(fd, "fit_dac_tb", ["dac_points"])
        path = os.path.join(rundir, DAC_FILE)
        if not os.path.exists(path):
            raise FitError("fit_dac_tb wrote no %s" % path)
        for line in open(path):
            f = line.split()
            if not f or f[0].startswith("#"):
                continue
            try:
                rows.append((int(round(float(f[0]))), float(f[1])))
            except (ValueError, IndexError):
                raise FitError("%s: unreadable line %r" % (path, line.strip()))
    codes = [c for c, _ in rows]
    if codes != list(range(1024)):
        raise FitError("fit_dac_tb: %d rows, not the codes 0..1023 in order" % len(rows))
    i = np.array([v for _, v in rows])
    if not (np.all(i > 0) and np.all(np.diff(i) > 0)):
        raise FitError("fit_dac_tb: Issc not positive and rising with the code")

    # the steps where two runs meet are checked as each run checks its own
    step = np.diff(i) / ((i[-1] - i[0]) / 1023) - 1
    worst = float(np.max(np.abs(step)))
    if worst >= 3:
        raise FitError("fit_dac_tb: a step %.2f LSB off the mean" % worst)
    p = {"dac_issc_%d" % c: float(v) for c, v in rows}
    p["dac_dnl_max"] = worst
    return p


# The model bench and the loop bench of a sign-off run both fit the same corner; every deck but
# the DAC's gives both the same figures. The first of the two to start claims a share folder beside
# the run's bench folders and runs those decks; the other reads their figures from it (and runs
# the DAC's itself). The folder's name holds a hash of the corner's models, the cells' netlist
# (its comment lines left out: signoff names the bench in the first) and the fit's decks, so a
# bench whose inputs differ runs its own. If the claiming bench ends without the figures, the
# other runs the decks itself; a deck that failed there fails here.
SHARE_POLL_S = 5


def share_dir():
    """This sign-off run's share folder for the corner, or None outside a sign-off run."""
    sd = os.environ.get("SIGNOFF_DIR")
    if not sd or not os.environ.get("SIGNOFF_NETLIST"):
        return None
    h = hashlib.sha256()
    decks = [os.path.join(spicerun.ROOT, "benches", "blocks", d + ".sp")
             for d in ("fit_misc_tb", "fit_ring_tb", "fit_detect_tb", "fit_ssc_tb", "fit_cp_tb")]
    for path in [spicerun.header()] + spicerun.netlists([]) + decks + [os.path.abspath(__file__)]:
        for line in open(path, errors="replace"):
            if not line.startswith("*"):
                h.update(line.encode())
    run = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(sd))))
    return os.path.join(run, "fit_share", "%s_%s" % (spicerun.corner(), h.hexdigest()[:16]))


def _claim(share, rundir):
    os.makedirs(os.path.dirname(share), exist_ok=True)
    try:
        os.mkdir(share)
    except FileExistsError:
        return False
    _publish(share, "owner", {"pid": os.getpid(), "rundir": os.path.abspath(rundir)})
    return True


def _publish(share, name, obj):
    tmp = os.path.join(share, name + ".json.tmp")
    with open(tmp, "w") as f:
        json.dump(obj, f)
    os.replace(tmp, os.path.join(share, name + ".json"))


def _read(share, name):
    path = os.path.join(share, name + ".json")
    return json.load(open(path)) if os.path.exists(path) else None


def _wait(share, name):
    """The figures the claiming bench left under name; None once it has ended without them."""
    while True:
        got = _read(share, name)
        if got is not None:
            return got
        failed = _read(share, "failed")
        if failed is not None:
            raise FitError("the fit decks at this corner failed in %s: %s"
                           % (failed["rundir"], failed["error"]))
        owner = _read(share, "owner")
        if owner is not None:
            try:
                os.kill(owner["pid"], 0)
            except ProcessLookupError:
                if _read(share, name) is None:
                    return None
        time.sleep(SHARE_POLL_S)


def _second_readings(rundir, out, log):
    """V_eq points that look like a numerical outlier, read again at reltol 1e-4: the first
    readings (parameter keys) and the second (figure names)."""
    first, again = {}, {}
    for n, c in veq_outliers(out["fit_ssc_tb"]):
        k = "veq_%d_%d" % (n, c)
        first["ssc_veq_first_%d_%d" % (n, c)] = out["fit_ssc_tb"][k]
        again[k], again["g0_%d_%d" % (n, c)] = remeasure_veq(rundir, n, c)
        log("fit: V_eq at N = %d, code %d read %.4f V, off its neighbours; at reltol 1e-4 %.4f V"
            % (n, c, out["fit_ssc_tb"][k], again[k]))
    return first, again


def fit(rundir, jobs=None, log=None, detect=True, dac=True, share=None):
    """Run the fit decks at the corner; return the parameter dict (see the module's text).
    detect=False leaves out fit_detect_tb and its keys (pfd_on_s, bb_offset_s, vcmon_lo, vcmon_hi):
    the loop bench's runs use none of them, and such a parameter file is not for the real-number
    models. dac=False leaves out fit_dac_tb (the DAC code by code, for the balance code); V_eq and
    G0 are then quadratic in the code itself. share: a folder from share_dir() (with detect)."""
    log = log or (lambda s: None)
    os.makedirs(rundir, exist_ok=True)
    jobs = int(jobs or os.environ.get("FIT_JOBS", "1"))
    share = share if detect else None
    # fit_misc_tb first: its bias current feeds the DAC runs; the ring's 16 bands as two runs of
    # fit_ring_tb, the sensing circuit's points as a run of fit_ssc_tb a ratio, the DAC's 1024
    # codes as eight runs of fit_dac_tb
    common = [("fit_ring_tb", "fit_ring_tb_a", {"kfirst": 0, "klast": 7}, None),
              ("fit_ring_tb", "fit_ring_tb_b", {"kfirst": 8, "klast": 15}, None)]
    if detect:
        common.append(("fit_detect_tb", None, None, None))
    common += [("fit_ssc_tb", "fit_ssc_tb_%d" % n, None, ssc_text(n)) for n in RATIOS]
    common.append(("fit_cp_tb", None, None, None))
    dacs = [("fit_dac_tb", "fit_dac_tb_%d" % k,
             {"cfirst": DAC_STEP * k, "clast": DAC_STEP * k + DAC_STEP - 1}, None)
            for k in range(DAC_PARTS)] if dac else []
    owner = share is None or _claim(share, rundir)
    out, first = {}, {}
    # two more threads than runs at once: the waits for the share folder hold one each
    with ThreadPoolExecutor(max_workers=max(1, jobs) + 2) as ex:
        def misc_run():
            return _run("fit_misc_tb", rundir)

        def misc_shared():
            fm = _wait(share, "fit_misc_tb")
            return misc_run() if fm is None else ("fit_misc_tb", fm, 0.0)

        misc = ex.submit(misc_run if owner else misc_shared)

        def one(r):
            deck, name, params, text = r
            if deck == "fit_dac_tb":
                fm = misc.result()[1]
                _need(fm, "fit_misc_tb", ["issc_bias_a"])
                params = dict(params, iref="%.6g" % fm["issc_bias_a"])
            return _run(deck, rundir, name, params, text)

        def run_common(futs):
            for f in futs:
                name, figs, dt = f.result()
                out[name] = figs
                log("fit: %s done in %.0f s (%d figures)" % (name, dt, len(figs)))
                if name == "fit_misc_tb" and share and owner:
                    _publish(share, "fit_misc_tb", figs)
            f1, again = _second_readings(rundir, _joined(out), log)
            first.update(f1)
            # the second readings stand over the first in the joined figures (_joined)
            out["fit_ssc_tb"] = again

        if owner:
            futs = [misc] + [ex.submit(one, r) for r in common]
            dac_futs = [ex.submit(one, r) for r in dacs]
            try:
                run_common(futs)
            except Exception as e:
                if share:
                    _publish(share, "failed", {"rundir": os.path.abspath(rundir), "error": str(e)})
                raise
            if share:
                _publish(share, "common", {"out": out, "first": first,
                                           "rundir": os.path.abspath(rundir)})
        else:
            dac_futs = [ex.submit(one, r) for r in dacs]
            got = _wait(share, "common")
            if got is None:
                log("fit: the bench that claimed %s ended without its figures; this bench runs "
                    "the decks" % share)
                if not misc.done():
                    misc.result()
                run_common([misc] + [ex.submit(one, r) for r in common])
            else:
                out.update(got["out"])
                first.update(got["first"])
                log("fit: every deck but the DAC's from %s (the other bench of this run at this "
                    "corner), through %s" % (got["rundir"], share))
        for f in dac_futs:
            name, figs, dt = f.result()
            out[name] = figs
            log("fit: %s done in %.0f s (%d figures)" % (name, dt, len(figs)))
    out = _joined(out)
    fm = out["fit_misc_tb"]
    p = {"corner": spicerun.corner(), "vdd": spicerun.vdd(), "fref": FREF}
    _need(fm, "fit_misc_tb", ["cp_f", "icp_mismatch", "vset_v"]
          + ["icp_%d%s" % (n, k) for n in RATIOS for k in ("_0", "", "_1023")])
    p["cp"] = fm["cp_f"]
    # the pump current at the trim codes 0, 512 and 1023 (the bias cell's DAC on t9..t5)
    for n in RATIOS:
        for k in ("_0", "", "_1023"):
            p["icp_%d%s" % (n, k)] = fm["icp_%d%s" % (n, k)]
        if not p["icp_%d_0" % n] < p["icp_%d" % n] < p["icp_%d_1023" % n]:
            raise FitError("the pump current at N = %d does not rise with the trim code" % n)
    p["icp_mismatch"] = fm["icp_mismatch"]
    p.update(first)
    p.update(ring_params(out["fit_ring_tb"]))
    p.update(ssc_params(out["fit_ssc_tb"], fm))
    p["vset_v"] = fm["vset_v"]
    p.update(cp_params(out["fit_cp_tb"]))
    if dac:
        p.update(dac_params([out["fit_dac_tb_%d" % k] for k in range(DAC_PARTS)],
                            [os.path.join(rundir, "fit_dac_tb_%d" % k) for k in range(DAC_PARTS)]))
    checks = [("cp", 0.1e-12, 10e-12), ("vset_v", 0.3, 1.5), ("ssc_cx", 10e-15, 200e-15)]
    if detect:
        fd = out["fit_detect_tb"]
        _need(fd, "fit_detect_tb", ["pfd_on_s", "bb_offset_s", "vcmon_lo", "vcmon_hi"])
        for k in ("pfd_on_s", "bb_offset_s", "vcmon_lo", "vcmon_hi"):
            p[k] = fd[k]
        checks += [("pfd_on_s", 50e-12, 2e-9), ("vcmon_lo", 0.2, 1.0), ("vcmon_hi", 0.8, 1.6)]
    checks += [("icp_%d%s" % (n, k), 1e-6, 50e-6) for n in RATIOS for k in ("_0", "", "_1023")]
    for k, lo, hi in checks:
        if not (lo <= p[k] <= hi):
            raise FitError("%s = %.4g out of its plausible range %.3g..%.3g" % (k, p[k], lo, hi))
    return p


def _joined(out):
    """The runs' figures joined under one name a deck (the ring's two runs, the ratios' three);
    a part run's figures stay in out under its own name too."""
    j = dict(out)
    if "fit_ring_tb_a" in out and "fit_ring_tb_b" in out:
        j["fit_ring_tb"] = dict(out["fit_ring_tb_a"], **out["fit_ring_tb_b"])
    parts = ["fit_ssc_tb_%d" % n for n in RATIOS]
    if all(k in out for k in parts):
        ssc = {}
        for k in parts:
            ssc.update(out[k])
        j["fit_ssc_tb"] = dict(ssc, **out.get("fit_ssc_tb", {}))
    return j


def write_params(p, path):
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    with open(path, "w") as f:
        f.write("# friar-clock model parameters (model/README.md), fitted by model/fit.py at %s\n"
                % p.get("corner", "?"))
        for k, v in p.items():
            if isinstance(v, str):
                f.write("%s %s\n" % (k, v))
            else:
                f.write("%s %.9g\n" % (k, v))


def read_params(path):
    p = {}
    for i, line in enumerate(open(path), 1):
        s = line.split("#", 1)[0].split()
        if not s:
            continue
        if len(s) != 2:
            raise FitError("%s:%d: not a `key value` line" % (path, i))
        k, v = s
        if k == "corner":
            p[k] = v
            continue
        try:
            p[k] = float(v)
        except ValueError:
            raise FitError("%s:%d: %s is not a number" % (path, i, v))
    return p


def main(argv):
    if not argv:
        print("usage: fit.py RUNDIR [PARAMS_OUT]")
        return 2
    rundir = argv[0]
    out = argv[1] if len(argv) > 1 else os.path.join(rundir, "params.txt")
    try:
        p = fit(rundir, log=lambda s: print(s, flush=True))
    except FitError as e:
        print("fit: FAILED: %s" % e)
        return 1
    write_params(p, out)
    print("fit: parameters written to %s" % out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

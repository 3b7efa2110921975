#!/usr/bin/env python3
"""Lock time of the real RTL (rtl/) closed around the real-number models (model/rnm/) in Verilator.

Interface for the model bench (model/bench.py):

    from lock_time import lock_times, lock_details     (tb/ on sys.path)
    lock_times(params_path, rundir, ratios=(24, 28, 32)) -> {N: lock_us}
    lock_details(params_path, rundir, ratios=(24, 28, 32))
        -> {N: {"lock_us", "band", "trim", "vc_lock", "spe_ps", "spe_before_trim_ps",
                "trim_search_us"}}

band and trim are those found; vc_lock the locked vc (V); spe_ps the mean phase error at the
detector after the trim (fb late positive, ps); spe_before_trim_ps the same at the trim's start
code (512) once the loop has settled; trim_search_us the trim search's time, up to lock.
lock_us runs from the APB write that enables the clock generator to the lock output rising (band
search, acquisition and the full trim search included; lock rises only after the trim: rule C2).
The bench (tb/tb_loop.sv, case `lock`) is compiled once per source state into RUNDIR/obj (about
30 s of one core, two make jobs); each ratio then runs in well under a second. Any error raises
RuntimeError: a missing tool or file, a failed compile, a run that crashes or never locks, a
missing figure. CLI: python3 tb/lock_time.py PARAMS [RUNDIR] prints lock_us_24 = ... etc.
"""
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RNM = sorted((ROOT / "model" / "rnm").glob("rnm_*.sv"))
TB = [ROOT / "tb" / "tb_loop.sv"]
TB_INC = [ROOT / "tb" / "tb_cases.svh"]


def _sources():
    return RNM + RTL + TB


def build(rundir):
    """Compile the closed-loop bench into RUNDIR/obj; reuse it while no source changed."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    srcs = _sources()
    if not RTL or not RNM:
        raise RuntimeError("lock_time: no RTL or model sources found under %s" % ROOT)
    h = hashlib.sha256()
    for f in srcs + TB_INC:
        h.update(f.name.encode())
        h.update(f.read_bytes())
    digest = h.hexdigest()
    obj = rundir / "obj"
    exe = obj / "tb_loop"
    stamp = obj / "sources.sha256"
    if exe.exists() and stamp.exists() and stamp.read_text() == digest:
        return exe
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "--top-module", "tb_loop", "-I%s" % (ROOT / "tb"), "-Mdir", str(obj), "-o", "tb_loop",
           "-j", "2"] + [str(f) for f in srcs]
    env = dict(os.environ, MAKEFLAGS="-j2")
    r = subprocess.run(cmd, cwd=rundir, capture_output=True, text=True, timeout=900, env=env)
    (rundir / "build.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not exe.exists():
        raise RuntimeError("lock_time: Verilator build failed (see %s):\n%s"
                           % (rundir / "build.log", (r.stdout + r.stderr)[-3000:]))
    stamp.write_text(digest)
    return exe


def run_case(exe, params, case, rundir, extra=(), timeout=300):
    """Run one case of the bench; returns (returncode, output text)."""
    params = Path(params).resolve()
    if not params.is_file():
        raise RuntimeError("lock_time: parameter file %s not found" % params)
    cmd = [str(exe), "+params=%s" % params, "+case=%s" % case] + list(extra)
    try:
        r = subprocess.run(cmd, cwd=rundir, capture_output=True, text=True, timeout=timeout)
        out = r.stdout + r.stderr
        rc = r.returncode
    except subprocess.TimeoutExpired as e:
        out = (e.stdout or b"").decode() if isinstance(e.stdout, bytes) else (e.stdout or "")
        out += "\nTIMEOUT after %d s\n" % timeout
        rc = -1
    (Path(rundir) / ("%s.log" % case)).write_text(out)
    return rc, out


def _figure(text, name):
    m = re.findall(r"^%s = (\S+)" % re.escape(name), text, re.M)
    return float(m[-1]) if m else None


def lock_details(params_path, rundir, ratios=(24, 28, 32)):
    rundir = Path(rundir).resolve()
    exe = build(rundir)
    res = {}
    for n in ratios:
        if n not in (24, 28, 32):
            raise RuntimeError("lock_time: ratio %r is not 24, 28 or 32" % (n,))
        sub = rundir / ("lock_%d" % n)
        sub.mkdir(parents=True, exist_ok=True)
        rc, out = run_case(exe, params_path, "lock", sub, ["+ratio=%d" % n])
        if rc != 0 or "CASE lock END" not in out:
            raise RuntimeError("lock_time: N = %d run failed (rc %d), see %s/lock.log:\n%s"
                               % (n, rc, sub, out[-2000:]))
        figs = {k: _figure(out, k) for k in ("lock_us", "band", "trim", "vc_lock", "spe_ps",
                                             "spe_before_trim_ps", "trim_search_us")}
        if figs["lock_us"] is None or figs["lock_us"] <= 0:
            raise RuntimeError("lock_time: N = %d never locked, see %s/lock.log" % (n, sub))
        if any(v is None for v in figs.values()):
            raise RuntimeError("lock_time: N = %d: a figure is missing: %r" % (n, figs))
        figs["band"] = int(figs["band"])
        figs["trim"] = int(figs["trim"])
        res[n] = figs
    return res


def lock_times(params_path, rundir, ratios=(24, 28, 32)):
    return {n: d["lock_us"] for n, d in lock_details(params_path, rundir, ratios).items()}


def main(argv):
    if len(argv) < 2:
        print("usage: lock_time.py PARAMS [RUNDIR]", file=sys.stderr)
        return 2
    rundir = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "run" / "logic" / "lock_time"
    try:
        res = lock_details(argv[1], rundir)
    except RuntimeError as e:
        print(str(e), file=sys.stderr)
        return 1
    for n, d in res.items():
        print("lock_us_%d = %.3f" % (n, d["lock_us"]))
    for n, d in res.items():
        print("lock_time: N %d band %d trim %d vc_lock %.4f V spe %.1f ps, before trim %.1f ps, "
              "trim search %.2f us" % (n, d["band"], d["trim"], d["vc_lock"], d["spe_ps"],
                                       d["spe_before_trim_ps"], d["trim_search_us"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""friar-clock `logic` command bench (no corners): the self-checking bench of the real RTL
(rtl/) closed around the real-number models (model/rnm/) in Verilator, with the typical-corner
parameter file tests/cases/params_tt.txt, and the reset test in Icarus.

Prints exactly two judged figures:
    failures = N          failed checks over every case; a case that cannot run (a crash, a
                          $fatal, a time-out, no END line) counts as one more failure
    fmon_error_pct = X    the frequency monitor's largest error against the model's output
                          frequency at 750, 800, 875, 950 and 1000 MHz (W = 2048, within 100 us)
and informative lines starting `logic:` (each case, each failed check, each figure).
Exits non-zero only when the bench cannot run at all (no tool, a failed compile).
Cost: one Verilator compile (about 30 s, two make jobs) and about 10 s of runs, two at a time;
the Icarus reset test takes about 2 s. Under 1 minute in all on this machine.
Usage: python3 benches/logic.py [RUNDIR]   (default build/run/logic/bench)
"""
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import lock_time  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "params_tt.txt"
CASES = ["lock_24", "lock_28", "lock_32", "ref_stop", "ref_stop_cal", "ref_late_start", "ref_late_edge",
         "ref_glitch", "cal_fail", "c1_far_error", "drift_relock", "drift_report", "drift_supply", "drift_slow",
         "retrim_centred", "retrim_offcentre", "ratio_write", "stored_cal", "illegal_regs", "fmon", "duty"]


def parse(case, out):
    """(checks, failed check lines, finished) of one case's output."""
    checks = re.findall(r"^CHECK \S+ (\S+) (PASS|FAIL)(.*)$", out, re.M)
    failed = [(n, d.strip()) for n, r, d in checks if r == "FAIL"]
    finished = re.search(r"^CASE %s END checks=(\d+) failed=(\d+)" % re.escape(case), out, re.M)
    return checks, failed, finished


def reset_test(rundir):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise RuntimeError("logic: iverilog/vvp not found")
    vvp = rundir / "tb_reset.vvp"
    srcs = [str(f) for f in sorted((ROOT / "rtl").glob("*.sv"))] + [str(ROOT / "tb" / "tb_reset.sv")]
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + srcs, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError("logic: Icarus compile of the reset test failed:\n" + r.stderr[-3000:])
    try:
        r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
        out, rc = r.stdout + r.stderr, r.returncode
    except subprocess.TimeoutExpired:
        out, rc = "TIMEOUT", -1
    (rundir / "reset.log").write_text(out)
    return rc, out


def missing_key(exe, rundir):
    """The models must stop on a parameter file that lacks a key (here kv2_7), never default it."""
    sub = rundir / "params_missing_key"
    sub.mkdir(exist_ok=True)
    p = sub / "params_missing_kv2_7.txt"
    p.write_text("".join(l for l in PARAMS.read_text().splitlines(True) if not l.startswith("kv2_7 ")))
    rc, out = lock_time.run_case(exe, p, "lock_32", sub, timeout=60)
    ok = rc != 0 and "key 'kv2_7' missing" in out and "CASE lock_32 END" not in out
    text = "CHECK params_missing_key stops_on_missing_key %s rc %d\n" % ("PASS" if ok else "FAIL", rc)
    return 0, text + "CASE params_missing_key END checks=1 failed=%d\n" % (0 if ok else 1)


def main(argv):
    rundir = (Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "run" / "logic" / "bench").resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for tool in ("verilator", "iverilog"):
        if not shutil.which(tool):
            print("logic: %s is not installed" % tool, file=sys.stderr)
            return 1
    if not PARAMS.is_file():
        print("logic: %s missing" % PARAMS, file=sys.stderr)
        return 1
    try:
        exe = lock_time.build(rundir)
        rc_reset, out_reset = reset_test(rundir)
    except RuntimeError as e:
        print(str(e), file=sys.stderr)
        return 1

    def one(case):
        sub = rundir / case
        sub.mkdir(exist_ok=True)
        return case, lock_time.run_case(exe, PARAMS, case, sub, ["+seed=1"], timeout=240)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, CASES))
    results.append(("reset", (rc_reset, out_reset)))
    results.append(("params_missing_key", missing_key(exe, rundir)))

    failures = 0
    fmon = None
    for case, (rc, out) in results:
        checks, failed, finished = parse(case, out)
        ran = rc == 0 and finished is not None
        n_fail = len(failed) + (0 if ran else 1)
        failures += n_fail
        status = "PASS" if n_fail == 0 else "FAIL"
        note = "" if ran else " (did not finish: rc %d, see %s)" % (rc, rundir / case)
        print("logic: case %-17s %s  %d checks, %d failed%s" % (case, status, len(checks), n_fail, note))
        for name, detail in failed:
            print("logic:   miss %s: %s" % (name, detail))
        for line in re.findall(r"^([a-z][a-z0-9_]*) = (.*)$", out, re.M):
            if line[0] == "fmon_error_pct":
                continue
            print("logic:   %s: %s" % line)
        if case == "fmon" and ran:
            m = re.search(r"^fmon_error_pct = (\S+)", out, re.M)
            fmon = float(m.group(1)) if m else None
    print("failures = %d" % failures)
    if fmon is not None:
        print("fmon_error_pct = %.4f" % fmon)
    else:
        print("logic: fmon_error_pct not measured (the fmon case did not finish)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

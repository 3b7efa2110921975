#!/usr/bin/env python3
"""friar-clock self-test report: the IP's own health checks, read over APB from the real RTL
(rtl/, friar_ctrl) closed around the real-number models (model/rnm/) in Verilator, at each corner
(tt_27C_1v80, ss_125C_1v71, ff_m40C_1v89) and each ratio (N = 24, 28, 32).

Per corner and ratio, tb/tb_selftest.sv enables the clock generator, polls STATUS until lock, and
reads: the band found by the band search, lock and its time, the trim code and its margin to both
ends, the vc window comparators (vcmon), a frequency-monitor window, the phase-error monitor's
trim (with the model's phase error and the bang-bang votes beside it), the reference watchdog
(the reference stops for 2 us and returns), the self-test word and, where rtl/regs.sv has one, the
duty-cycle monitor's field. Each item gets its reading, its limit and where both come from.
Beside them, the transistor loop bench's figures of the same checks (run B: monitor count, edge
count, phase error; run A: lock) are read from a sign-off run's spec/values.csv where one exists.

The model's parameters per corner: tests/cases/params_tt.txt, params_ss.txt, params_ff.txt (their
first lines say what made them). The model equations (model/loop.py) give the band they predict.

Usage: python3 tools/selftest.py [--corners tt,ss,ff] [--signoff DIR] [--out FILE] [--no-doc]
    --signoff DIR  a sign-off run's folder (default build/signoff/friar_clock; spec/values.csv)
    --out FILE     the report (default build/selftest/report.md); doc/selftest.md gets the same
                   text unless --no-doc
Prints one line per item (FAILED where its reading misses its limit). Exit status: 2 when a run
could not run (a missing parameter file, a failed compile, a crash, the 2 ms limit, a missing
reading: the report says which), else 1 when an item failed, else 0.
Cost: one Verilator compile (about 30 s, two make jobs), then nine runs of about 0.3 s, two at a
time: under 1 minute of wall time on 2 cores.
"""
import argparse
import csv
import datetime
import hashlib
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import lock_time  # noqa: E402  (the source lists and the runner of the logic bench)
import fit as fitmod  # noqa: E402  (the parameter file reader)
import loop as loopmod  # noqa: E402  (the loop equations: the band they predict)

CORNERS = {"tt": "tt_27C_1v80", "ss": "ss_125C_1v71", "ff": "ff_m40C_1v89"}
RATIOS = (24, 28, 32)
TB = ROOT / "tb" / "tb_selftest.sv"
RUNDIR = ROOT / "build" / "run" / "selftest"
W = 2048                      # frequency-monitor window of the self-test, reference periods
TRIM_MARGIN = 16              # codes: CTRL.around_k = 3 searches +-15 codes about a stored code
VC_R4 = 0.2                   # V: the band plan locks within 0.85 V +- 0.2 V (R4)
SPE_MAX_PS = 100.0            # the specification's static phase error after trim
LOCK_MAX_US = 20.0            # the specification's lock time
DETECT_MAX_US = 0.3           # the logic bench's ref_stop case: the watchdog acts within 0.3 us
RELOCK_MAX_US = 20.5          # lock time plus the watchdog's 16 returning edges (late_start case)
# transistor figures of the loop and lock benches that read the same checks
TRANSISTOR_ROWS = [
    ("monitor_count", "run B: the RTL monitor's count of the transistor ÷16"),
    ("lock_cycles_count", "run B: oscillator edges over ten periods against 10 × N"),
    ("static_phase_error", "run B: phase error at the detector inputs after trim"),
    ("lock", "run A: frequency error over the last 16 periods"),
    ("lock_typical", "lock bench: the whole transistor loop alone"),
]


def spec_limits():
    """The specification's rows by name (signoff/friar_clock.limits.toml)."""
    with open(ROOT / "signoff" / "friar_clock.limits.toml", "rb") as f:
        return {r["name"]: r for r in tomllib.load(f).get("spec", [])}


def params_file(short):
    return ROOT / "tests" / "cases" / ("params_%s.txt" % short)


def first_line(path):
    """The parameter file's header comment, to its first sentence's end."""
    text = []
    with open(path) as f:
        for line in f:
            if not line.startswith("#"):
                break
            text.append(line.lstrip("# ").strip())
    t = " ".join(text)
    m = re.search(r"^(.{20,300}?[.])(\s|$)", t)
    return (m.group(1) if m else t[:300]).rstrip(".:")


def ctrl_ports():
    """(inputs, outputs) of friar_ctrl in rtl/friar_ctrl.sv."""
    text = (ROOT / "rtl" / "friar_ctrl.sv").read_text()
    body = text[text.index("module friar_ctrl"):text.index(");")]
    ports = re.findall(r"^[ \t]*(input|output)[ \t]+logic[ \t]*(?:\[[^\]]+\])?[ \t]*(\w+)", body, re.M)
    return [n for d, n in ports if d == "input"], [n for d, n in ports if d == "output"]


def has_dcmon():
    ins, outs = ctrl_ports()
    return "dc_cmp" in ins and "dc_sel" in outs


def build(rundir):
    """Compile the self-test bench (RNM models, RTL, tb_selftest.sv); reuse it while no source changed."""
    srcs = list(lock_time.RNM) + list(lock_time.RTL) + [TB]
    if not lock_time.RTL or not lock_time.RNM or not TB.is_file():
        raise RuntimeError("selftest: RTL, model or %s missing" % TB)
    defines = ["+define+SELFTEST_DCMON"] if has_dcmon() else []
    h = hashlib.sha256(" ".join(defines).encode())
    for f in srcs:
        h.update(f.name.encode())
        h.update(f.read_bytes())
    obj = rundir / "obj"
    exe, stamp = obj / "tb_selftest", obj / "sources.sha256"
    if exe.exists() and stamp.exists() and stamp.read_text() == h.hexdigest():
        return exe
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "--top-module", "tb_selftest", "-Mdir", str(obj), "-o", "tb_selftest", "-j", "2"] + defines
    cmd += [str(f) for f in srcs]
    r = subprocess.run(cmd, cwd=rundir, capture_output=True, text=True, timeout=900,
                       env=dict(os.environ, MAKEFLAGS="-j2"))
    (rundir / "build.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not exe.exists():
        raise RuntimeError("selftest: Verilator build failed (see %s):\n%s"
                           % (rundir / "build.log", (r.stdout + r.stderr)[-2000:]))
    stamp.write_text(h.hexdigest())
    return exe


def parse_run(out):
    figs = {}
    for k, v in re.findall(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", out, re.M):
        figs[k] = float(v)
    return figs


def regs_map():
    """rtl/regs.sv's register comments: {addr: (name, access, text)}."""
    m = {}
    cur = None
    for line in open(ROOT / "rtl" / "regs.sv"):
        if not line.startswith("//"):
            if m:
                break
            continue
        r = re.match(r"//\s+0x([0-9A-Fa-f]{2})\s+(\w+)\s+(RO|RW|W1C|WO)\s+(.*)$", line.rstrip())
        if r:
            cur = int(r.group(1), 16)
            m[cur] = [r.group(2), r.group(3), r.group(4).strip()]
        elif cur is not None and re.match(r"//\s{6,}\S", line):
            m[cur][2] += " " + line[2:].strip()
    return {a: tuple(v) for a, v in m.items()}


def duty_field(regs):
    """(addr, name, text) of a duty-cycle monitor register in rtl/regs.sv, or None."""
    for a, (name, acc, text) in sorted(regs.items()):
        if "duty" in name.lower():
            return a, name, text
    for a, (name, acc, text) in sorted(regs.items()):
        if re.match(r"\[\d+(:\d+)?\]\s+duty", text, re.I):
            return a, name, text
    return None


def ctrl_inputs_not_driven():
    """Inputs of friar_ctrl (rtl/friar_ctrl.sv) that tb/tb_selftest.sv does not connect."""
    ins = ctrl_ports()[0]
    tb = TB.read_text()
    inst = tb[tb.index("friar_ctrl dut"):]
    inst = inst[:inst.index(");")]
    conn = set(re.findall(r"\.(\w+)\(", inst))
    return [x for x in ins if x not in conn]


def decode_fields(value, text):
    """`name value` pairs of a register word from its rtl/regs.sv comment ("[hi:lo] name ...")."""
    out = []
    for hi, lo, name in re.findall(r"\[(\d+)(?::(\d+))?\]\s+([A-Za-z][\w ]*?)(?=\s*(?:\[|\(|$))", text):
        lo = lo or hi
        out.append("%s %d" % (name.strip(), bits(value, int(hi), int(lo))))
    return ", ".join(out) if out else "0x%08X" % int(value)


def bits(v, hi, lo):
    return (int(v) >> lo) & ((1 << (hi - lo + 1)) - 1)


class Item:
    def __init__(self, key, name, limit, source):
        self.key, self.name, self.limit, self.source = key, name, limit, source
        self.cells = {}           # ratio -> (text, ok or None)

    def put(self, n, text, ok):
        self.cells[n] = (text, ok)

    def failed(self):
        return [n for n, (t, ok) in self.cells.items() if ok is False]


def judge(corner, short, figs_by_n, p):
    """The items of one corner: {key: Item}."""
    it = {}

    def item(key, name, limit, source):
        it[key] = Item(key, name, limit, source)
        return it[key]

    band = item("band", "band search result", "FLAGS[5] band end 0 and SELFTEST[3] 0",
                "STATUS[7:4], FLAGS, SELFTEST; model equations (model/loop.py) for the band they predict")
    lk = item("lock", "lock from enable", "≤ %g µs (row lock_time)" % LOCK_MAX_US,
              "STATUS[0] polled over APB from the CTRL write")
    hold = item("lock_held", "lock held", "STATUS[0] 1 and FLAGS[0] loss of lock 0 after the monitor window",
                "STATUS, FLAGS after 2048 periods")
    trim = item("trim", "trim code, margin to both ends",
                "≥ %d codes each way; FLAGS[4] trim end 0, STATUS[21] cal_fail 0" % TRIM_MARGIN,
                "STATUS[17:8]; the margin holds the ±15-code search about a stored code (CTRL.around_k 3)")
    vcw = item("vc_window", "vc window (vcmon)", "STATUS[19] vc_hi 0, STATUS[20] vc_lo 0, FLAGS[3:2] 0",
               "STATUS, FLAGS (the comparators, clocked by the reference)")
    vcm = item("vc_model", "vc at lock", "0.85 V ± %g V (band plan R4)" % VC_R4,
               "model run (vc of the real-number Cp); margin to the corner's fitted comparator thresholds")
    fm = item("fmon", "frequency monitor reading", "count within ±1 of N·W/16, ≤ 0.1 %%, valid within 100 µs (W = %d)" % W,
              "FMON (start), FMON_CNT polled")
    pe = item("pemon", "phase-error monitor: phase after trim, and over four retrim windows",
              "magnitude ≤ %g ps throughout (row static_phase_error)" % SPE_MAX_PS,
              "model run: mean fb − ref at the detector over 256 periods, after the trim search and at the end "
              "of each 2048-period retrim window")
    votes = item("pemon_votes", "phase-error monitor: bang-bang votes and retrims",
                 "informative: a retrim is due outside 1024 ± DEADBAND of 2048",
                 "model run: bb at the reference's falling edge over 256 periods, scaled to 2048; DEADBAND; "
                 "COUNTS[15:8] and the trim code over four 2048-period windows")
    wd = item("refmon", "reference watchdog", "none in normal running; stop: STATUS[18] within %g µs, no lock; "
              "relock ≤ %g µs after return; FLAGS[1] sticky, clears on W1C" % (DETECT_MAX_US, RELOCK_MAX_US),
              "STATUS, FLAGS with the reference stopped for 2 µs")
    sw = item("selftest_word", "self-test word", "signature 0xA5; lock, band, trim equal STATUS",
              "SELFTEST")
    regs = regs_map()
    dfield = duty_field(regs)
    undriven = ctrl_inputs_not_driven()
    if dfield and has_dcmon():
        dc = item("duty", "duty-cycle monitor", "valid, within 45-55 % (DUTY[6] 0, FLAGS[9] 0), within one "
                  "code (1 %) of the model's duty", "%s (0x%02X) 1 µs after lock, FLAGS after the monitor window; "
                  "model run: the cell as its equation on the model's clock (duty of the ring's ck: the buffer "
                  "is not modelled)" % (dfield[1], dfield[0]))
    elif dfield:
        dc = item("duty", "duty-cycle monitor", "field read (decoded from rtl/regs.sv)",
                  "%s at 0x%02X" % (dfield[1], dfield[0]))
    else:
        dc = item("duty", "duty-cycle monitor", "—", "rtl/regs.sv has no duty-cycle field: not built yet")

    for n in RATIOS:
        f = figs_by_n.get(n)
        if f is None:
            for x in it.values():
                x.put(n, "run failed", False)
            continue

        def need(k):
            if k not in f:
                raise KeyError(k)
            return f[k]
        try:
            lus = need("lock_us")
            if lus < 0:
                for x in it.values():
                    x.put(n, "no lock within 60 µs", False)
                continue
            st, fl, sf, cnt = need("reg_status"), need("reg_flags"), need("reg_selftest"), need("reg_counts")
            b = bits(st, 7, 4)
            eq = loopmod.nearest_band(p, n * loopmod.FREF)
            band.put(n, "%d (equations %d)" % (b, eq), bits(fl, 5, 5) == 0 and bits(sf, 3, 3) == 0)
            lk.put(n, "%.2f µs" % lus, lus <= LOCK_MAX_US)
            st2, fl2 = need("reg_status_after_fmon"), need("reg_flags_after_fmon")
            hold.put(n, "lock %d, lol %d" % (bits(st2, 0, 0), bits(fl2, 0, 0)),
                     bits(st2, 0, 0) == 1 and bits(fl2, 0, 0) == 0)
            code = bits(st, 17, 8)
            margin = min(code, 1023 - code)
            trim.put(n, "%d (margin %d)" % (code, margin),
                     margin >= TRIM_MARGIN and bits(fl, 4, 4) == 0 and bits(st, 21, 21) == 0)
            vcw.put(n, "hi %d lo %d, flags %d%d" % (bits(st, 19, 19), bits(st, 20, 20), bits(fl, 2, 2), bits(fl, 3, 3)),
                    bits(st, 20, 19) == 0 and bits(fl, 3, 2) == 0 and bits(fl2, 3, 2) == 0)
            vc = need("model_vc_v")
            mlo, mhi = vc - p["vcmon_lo"], p["vcmon_hi"] - vc
            vcm.put(n, "%.3f V (%.0f / %.0f mV to %.3f / %.3f V)" % (vc, 1e3 * mlo, 1e3 * mhi, p["vcmon_lo"], p["vcmon_hi"]),
                    abs(vc - 0.85) <= VC_R4)
            fc = need("reg_fmon_cnt")
            cval, valid = bits(fc, 15, 0), bits(fc, 16, 16)
            want = n * W // 16
            fus = need("fmon_us")
            err_pct = 100.0 * abs(cval - want) / want
            fm.put(n, "%d of %d (%+d, %.3f %%) in %.1f µs" % (cval, want, cval - want, err_pct, fus),
                   valid == 1 and abs(cval - want) <= 1 and err_pct <= 0.1 and fus <= 100.0)
            spe, spe2 = need("model_spe_ps"), need("model_spe_after_fmon_ps")
            pe.put(n, "%+.1f ps, then %+.1f ps" % (spe, spe2), abs(spe) <= SPE_MAX_PS and abs(spe2) <= SPE_MAX_PS)
            db = bits(need("reg_deadband"), 10, 0)
            sc = []
            for sfx in ("", "_after_fmon"):
                ones, nv = need("model_bb_ones" + sfx), need("model_bb_votes" + sfx)
                if nv <= 0:
                    raise KeyError("model_bb_votes" + sfx)
                sc.append(2048.0 * ones / nv)
            retr = bits(need("reg_counts_after_fmon"), 15, 8) - bits(cnt, 15, 8)
            trace = [code, bits(st2, 17, 8)] + [int(need("model_trim_w%d" % k)) for k in (2, 3, 4)]
            spes = [need("model_spe_w%d_ps" % k) for k in (2, 3, 4)]
            retr4 = bits(need("reg_counts_w4"), 15, 8) - bits(cnt, 15, 8)
            toggles = len(set(trace[1:])) == 2 and all(trace[i] != trace[i + 1] for i in range(1, len(trace) - 1))
            votes.put(n, "%.0f, then %.0f of 2048 (dead band %d..%d); trim over four windows %s (%d retrims%s), "
                      "phase %s ps" % (sc[0], sc[1], 1024 - db, 1024 + db, " → ".join(str(x) for x in trace),
                                       retr4, ": toggles between two codes" if toggles else "",
                                       " / ".join("%+.0f" % x for x in [spe, spe2] + spes)), None)
            pe.put(n, "%+.1f ps, then %+.1f ps; worst of four windows %.1f ps"
                   % (spe, spe2, max(abs(x) for x in [spe2] + spes)),
                   max(abs(x) for x in [spe, spe2] + spes) <= SPE_MAX_PS)
            det, away, rel = need("refmon_detect_us"), need("reg_status_ref_away"), need("refmon_relock_us")
            fls, flc = need("reg_flags_after_ref_stop"), need("reg_flags_cleared")
            normal = bits(st, 18, 18) == 0 and bits(fl, 1, 1) == 0 and bits(fl2, 1, 1) == 0
            ok = (normal and 0 <= det <= DETECT_MAX_US and bits(away, 18, 18) == 1 and bits(away, 0, 0) == 0
                  and 0 <= rel <= RELOCK_MAX_US and bits(fls, 1, 1) == 1 and bits(flc, 1, 1) == 0)
            wd.put(n, "normal %s; caught in %.2f µs, relock %.2f µs, flag %d → %d"
                   % ("clear" if normal else "SET", det, rel, bits(fls, 1, 1), bits(flc, 1, 1)), ok)
            sok = (bits(sf, 31, 24) == 0xA5 and bits(sf, 20, 20) == bits(st, 0, 0)
                   and bits(sf, 19, 16) == b and bits(sf, 15, 6) == code)
            sw.put(n, "0x%08X" % int(sf), sok)
            if dfield:
                k = "reg_%02x" % dfield[0]
                if undriven:
                    dc.put(n, "not modelled: the self-test bench leaves friar_ctrl's %s undriven"
                           % ", ".join(undriven), False)
                elif "reg_duty" in f and "model_duty" in f and dfield[0] == 0x2C and re.search(
                        r"\[4:0\] duty code.*\[5\] valid.*\[6\] outside 45-55", dfield[2]):
                    dv, dm = f["reg_duty"], 100.0 * f["model_duty"]
                    c, ok_v, out_ = bits(dv, 4, 0), bits(dv, 5, 5), bits(dv, 6, 6)
                    dc.put(n, "code %d: %.1f %% (model %.1f %%), valid %d, outside %d, flag %d"
                           % (c, 34.5 + c, dm, ok_v, out_, bits(fl2, 9, 9)),
                           ok_v == 1 and out_ == 0 and bits(fl2, 9, 9) == 0 and abs(34.5 + c - dm) <= 1.0)
                elif k in f:
                    dc.put(n, decode_fields(f[k], dfield[2]), None)
                else:
                    dc.put(n, "refused or not read", False)
            else:
                dc.put(n, "—", None)
        except KeyError as e:
            for x in it.values():
                if n not in x.cells:
                    x.put(n, "reading %s missing" % e, False)
    return it


def transistor_readings(signoff_dir):
    path = Path(signoff_dir) / "spec" / "values.csv"
    if not path.is_file():
        return path, None
    vals = {}
    with open(path) as fh:
        for rec in csv.DictReader(fh):
            try:
                vals.setdefault((rec["row"], rec["where"]), []).append(float(rec["value"]))
            except (KeyError, ValueError):
                raise RuntimeError("selftest: %s is not a sign-off values table" % path)
    return path, vals


def git_head():
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        # the sources the runs read: the logic, the models, the bench and the parameter files
        d = subprocess.run(["git", "status", "--porcelain", "--", "rtl", "model/rnm", "tb", "tests/cases",
                            "tools/selftest.py"], cwd=ROOT, capture_output=True, text=True)
        changed = [x[3:] for x in d.stdout.splitlines() if x.strip()]
        return r.stdout.strip() + (" with uncommitted changes in %s" % ", ".join(changed) if changed else "")
    except OSError:
        return "unknown"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--signoff", default=str(ROOT / "build" / "signoff" / "friar_clock"))
    ap.add_argument("--out", default=str(ROOT / "build" / "selftest" / "report.md"))
    ap.add_argument("--no-doc", action="store_true")
    a = ap.parse_args(argv)
    shorts = [s.strip() for s in a.corners.split(",") if s.strip()]
    bad = [s for s in shorts if s not in CORNERS]
    if bad:
        print("selftest: unknown corner %s (tt, ss, ff)" % ", ".join(bad), file=sys.stderr)
        return 2
    RUNDIR.mkdir(parents=True, exist_ok=True)
    problems = []
    t_start = time.time()
    try:
        built = not (RUNDIR / "obj" / "tb_selftest").exists()
        exe = build(RUNDIR)
    except (RuntimeError, subprocess.TimeoutExpired, FileNotFoundError) as e:
        print("selftest: FAILED: %s" % e, file=sys.stderr)
        return 2

    params, runs = {}, []
    for s in shorts:
        pf = params_file(s)
        if not pf.is_file():
            problems.append("%s: parameter file %s missing" % (CORNERS[s], pf.relative_to(ROOT)))
            continue
        try:
            params[s] = fitmod.read_params(str(pf))
        except fitmod.FitError as e:
            problems.append("%s: %s" % (CORNERS[s], e))
            continue
        if params[s].get("corner") != CORNERS[s]:
            problems.append("%s: %s names corner %s" % (CORNERS[s], pf.name, params[s].get("corner")))
            del params[s]
            continue
        runs += [(s, n) for n in RATIOS]

    def one(sn):
        s, n = sn
        sub = RUNDIR / CORNERS[s] / ("n%d" % n)
        sub.mkdir(parents=True, exist_ok=True)
        rc, out = lock_time.run_case(exe, params_file(s), "selftest", sub, ["+ratio=%d" % n, "+seed=1"], timeout=120)
        return s, n, rc, out, sub

    figs = {s: {} for s in params}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for s, n, rc, out, sub in pool.map(one, runs):
            if rc != 0 or "SELFTEST END" not in out:
                problems.append("%s N = %d: the run did not end (rc %d), see %s/selftest.log"
                                % (CORNERS[s], n, rc, sub.relative_to(ROOT)))
                continue
            figs[s][n] = parse_run(out)

    undriven = ctrl_inputs_not_driven()
    if undriven:
        print("selftest: friar_ctrl input(s) %s not driven by %s: readings that depend on them are FAILED"
              % (", ".join(undriven), TB.relative_to(ROOT)))
    tpath, tvals = transistor_readings(a.signoff)
    try:
        tpath_txt = str(Path(tpath).resolve().relative_to(ROOT))
    except ValueError:
        tpath_txt = str(tpath)

    lines = ["# friar-clock self-test report", "",
             "Generated by `tools/selftest.py` (`make selftest`); do not edit by hand. Source state: commit %s; "
             "written %s UTC." % (git_head(), datetime.datetime.utcnow().strftime("%Y-%m-%d %H:%M")), "",
             "The IP's own health checks, read over APB by `tb/tb_selftest.sv` from the RTL (`rtl/`) closed around "
             "the real-number models (`model/rnm/`) in Verilator, one run per corner and ratio: enable, poll STATUS "
             "until lock, read the health registers, one frequency-monitor window of %d periods, three more "
             "retrim windows, then the reference stopped for 2 µs. These are model readings, not transistor ones; bang-bang flop jitter 10 ps rms (as in the logic "
             "bench's retrim cases), "
             "seed 1. A reading that misses its limit is marked FAILED." % W, ""]
    failed_items = 0
    for s in shorts:
        c = CORNERS[s]
        lines.append("## %s" % c)
        lines.append("")
        if s not in params:
            lines += ["FAILED: no run at this corner (%s)." % "; ".join(x for x in problems if x.startswith(c)), ""]
            failed_items += 1
            continue
        lines.append("Model parameters: `%s` (%s)." % (params_file(s).relative_to(ROOT), first_line(params_file(s))))
        lines.append("")
        lines.append("| item | N = 24 | N = 28 | N = 32 | limit | source | result |")
        lines.append("|---|---|---|---|---|---|---|")
        items = judge(c, s, figs[s], params[s])
        for x in items.values():
            cells = []
            for n in RATIOS:
                t, ok = x.cells.get(n, ("not run", False))
                cells.append(t + (" **FAILED**" if ok is False else ""))
            fl = x.failed()
            if fl:
                res = "FAILED at N = %s" % ", ".join(str(n) for n in fl)
                failed_items += len(fl)
            elif all(ok is None for t, ok in x.cells.values()):
                res = "not judged"
            else:
                res = "pass"
            lines.append("| %s | %s | %s | %s | %s |" % (x.name, " | ".join(cells), x.limit, x.source, res))
            print("selftest: %s %-38s %-9s %s" % (s, x.name, "FAILED" if fl else "ok" if res == "pass" else res,
                                                  " | ".join(cc.replace("**", "") for cc in cells)))
        lines.append("")

    lines += ["## Transistor readings of the same checks", ""]
    if tvals is None:
        lines += ["The transistor readings were not available: `%s` does not exist (no sign-off run in this "
                  "build folder; `make test` writes it)." % tpath_txt, ""]
    else:
        lines += ["From the sign-off run's `%s` (the loop bench's run A and run B, the lock bench): the transistor "
                  "figures of the same checks. A blank cell is a corner where the row is not judged, \"no figure\" "
                  "one where the run printed none. Signoff judges these rows; a FAILED here does not change this "
                  "report's exit status." % tpath_txt, "",
                  "| row | figure | what | limit | tt | ss | ff |", "|---|---|---|---|---|---|---|"]
        lim = spec_limits()
        for row, what in TRANSISTOR_ROWS:
            r = lim[row]
            cells = []
            for s in ("tt", "ss", "ff"):
                v = tvals.get((row, CORNERS[s]))
                if v is None:
                    cells.append("no figure" if CORNERS[s] in r.get("corners", CORNERS.values()) else "")
                    continue
                bad = any((r.get("max") is not None and x > r["max"]) or (r.get("min") is not None and x < r["min"])
                          for x in v)
                cells.append(", ".join("%.4g" % x for x in v) + (" FAILED" if bad else ""))
            ltxt = ("≤ %g %s" % (r["max"], r["unit"])) if r.get("max") is not None else ("≥ %g %s" % (r["min"], r["unit"]))
            lines.append("| %s | %s | %s | %s | %s |" % (row, r["figure"], what, ltxt, " | ".join(cells)))
        lines.append("")
    if problems:
        lines += ["## Runs that could not run", ""] + ["- FAILED: %s" % x for x in problems] + [""]
    lines.append("In all: %d failed item(s) over %d corner(s) × %d ratios; %d run(s) that could not run. "
                 "Run: `python3 tools/selftest.py --corners %s`, %.0f s of wall time (two runs at a time%s)."
                 % (failed_items, len(shorts), len(RATIOS), len(problems), ",".join(shorts), time.time() - t_start,
                    ", the Verilator build included" if built else ", the Verilator build reused"))
    text = "\n".join(lines) + "\n"
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if not a.no_doc:
        (ROOT / "doc" / "selftest.md").write_text(text)
    for x in problems:
        print("selftest: FAILED: %s" % x)
    print("selftest: %d failed item(s), %d run(s) that could not run; report %s"
          % (failed_items, len(problems), out))
    return 2 if problems else 1 if failed_items else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env bash
# The crossings: each block's shortest bench at four corners beyond the specification's three
# (the three are tt_27C_1v80, ss_125C_1v71, ff_m40C_1v89):
#   ss_m40C_1v71        slow and cold: ss devices, -40 C, 1.71 V, resistors and capacitors high
#   ff_125C_1v71        fast and hot at low supply: ff devices, 125 C, 1.71 V, resistors and capacitors low
#   ss_125C_1v71_rclo   passives against transistors: ss devices (125 C, 1.71 V), resistors and capacitors low
#   ff_m40C_1v89_rchi   passives against transistors: ff devices (-40 C, 1.89 V), resistors and capacitors high
#   ff_125C_1v89        fast and hot at high supply: ff devices, 125 C, 1.89 V, resistors and capacitors low
# The loop is the model bench (model/bench.py model: the fit at the crossing, the loop equations, the
# lock time, the noise budget where the corner is not ff), judged against the specification's rows.
# Kit headers: tools/kit_header.sh NAME (build/kit/NAME.spice). Each deck runs through
# model/spicerun.py (SIGNOFF_CORNER=NAME), one ngspice thread, two decks at a time, in
# build/run/crossings/NAME/. Each block's key figures are judged against its budget
# (architecture.md's blocks table; the block notes for the figures it names) and the table goes to
# build/run/crossings/crossings.md and stdout; doc/crossings.md records a run of it.
# Exit status: 1 when a deck did not run or did not print a judged figure (never read as a pass),
# 2 when every deck ran and some budget is missed, 0 when every budget is met.
# Usage (from the project's root, after `make netlists`):
#   benches/crossings.sh                 every block at every crossing
#   benches/crossings.sh pfd cp          some blocks
#   CROSSINGS="ss_m40C_1v71" benches/crossings.sh vcmon
# Cost: 11-13 minutes of one core per crossing for the blocks (the sum of the benches' costs,
# doc/crossings.md), and the model bench's 15-30 minutes of one core (three fit decks at a time).
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
CROSSINGS=${CROSSINGS:-"ss_m40C_1v71 ff_125C_1v71 ss_125C_1v71_rclo ff_m40C_1v89_rchi ff_125C_1v89"}
for c in $CROSSINGS; do tools/kit_header.sh "$c" build/kit; done
for n in pfd bbpd cp bias cp_mim vcset vcmon div4_tspc div678 div4_mon outbuf ring ssc; do
  [ -s "build/netlists/$n.spice" ] || { echo "crossings: no netlist build/netlists/$n.spice (make netlists)" >&2; exit 1; }
done
CROSSINGS="$CROSSINGS" exec "${PYTHON:-python3}" - "$@" <<'EOF'
import os, sys, time, json
from concurrent.futures import ThreadPoolExecutor
sys.path.insert(0, os.getcwd())
from model import spicerun

# block -> its shortest bench(es); vcmon also runs its threshold bench, which its budget names, and
# the ring its band plan (the sign-off deck benches/osc.sp, whose cells are included here)
SIGNOFF_DECKS = {"osc": ("benches/osc.sp", ["ring", "div4_tspc", "outbuf"])}
BENCHES = {
    "pfd": ["pfd_tb"], "bbpd": ["bbpd_tb"], "cp": ["cp_tb"], "bias": ["bias_tb"],
    "cp_mim": ["cp_mim_tb"], "vcset": ["vcset_tb"], "vcmon": ["vcmon_tb", "vcmon_kick_tb"],
    "div4_tspc": ["div4_tspc_tb"], "div678": ["div678_tb"], "div4_mon": ["div4_mon_tb"],
    "outbuf": ["outbuf_tb"], "ring": ["ring_tb", "osc"], "ssc": ["ssc_phases_tb"],
    "loop": ["model"],
}
# the model bench prints these once per ratio, in the order N = 24, 28, 32
PER_RATIO = ("peaking_db", "bw_mhz", "lock_us")

# (figure, lowest, highest, budget text); None = no bound on that side. vdd-relative bounds are
# lambdas of the crossing's supply.
def checks(block, vdd):
    c = {
        "pfd": [("reset_ps", 150, None, "reset >= 150 ps"),
                ("skew_rise_ps", None, 20, "up/dn skew <= 20 ps"),
                ("deadzone_gain_min", 0.8, None, "no dead zone (gain 2-20 ps >= 0.8)"),
                ("deadzone_gain_max", None, None, "gain 2-20 ps, highest (printed)"),
                ("transfer_residual_max_ps", None, None, "departure from slope 1 (ps, printed)"),
                ("rst_up_max_v", None, 0.1 * vdd, "rst holds up low"),
                ("rst_dn_max_v", None, 0.1 * vdd, "rst holds dn low"),
                ("meas_failures", None, 0, "all measured")],
        "bbpd": [("bbpd_offset_abs_ps", None, 30, "offset <= 30 ps"),
                 ("wrong_decisions", None, 0, "no wrong decision"),
                 ("preset_failures", None, 0, "presets set"),
                 ("meas_failures", None, 0, "all measured")],
        "cp": [("mismatch_pct_n24", None, 5, "mismatch <= 5 %"), ("mismatch_pct_n28", None, 5, ""),
               ("mismatch_pct_n32", None, 5, ""), ("mismatch_pct_n32_1v71", None, 5, ""),
               ("spread_up_pct_n32_1v71", None, 10, "within 10 % over the window at 1.71 V"),
               ("spread_dn_pct_n32_1v71", None, 10, ""),
               ("q_edge_max_fc", None, 5, "<= 5 fC per edge"),
               ("iup_n32_0v85", None, None, "Icp N = 32 (uA)"), ("q0_max_fc", None, None, "charge a period at zero offset (fC)")],
        "bias": [("t_start_vdd_us", None, 1, "starts <= 1 us from VDD"),
                 ("t_start_en_us", None, 1, "starts <= 1 us from en"),
                 ("icp_err_pct", None, None, "spread printed"), ("issc_err_pct", None, None, ""),
                 ("ibias_err_pct", None, None, "")],
        "cp_mim": [("cp_mim_c_pf", None, None, "Cp (pF)"),
                   ("cp_mim_c_dev_pct", -11, 11, "+-11 % at the cap corners")],
        "vcset": [("vcset_t_from_0_ns", None, 300, "into the window <= 0.3 us"),
                  ("vcset_t_from_vdd_ns", None, 300, ""),
                  ("vcset_hold_err_2ua_mv", None, 20, "hold <= 20 mV at 2 uA"),
                  ("vcset_vc_settled_v", None, None, "park voltage"),
                  ("vcset_power_on_uw", None, 50, "power < 50 uW with vcmon (missed at the corners)")],
        "vcmon": [("vcmon_th_hi_up_v", 1.12, 1.18, "1.15 V +- 30 mV"), ("vcmon_th_hi_down_v", 1.12, 1.18, ""),
                  ("vcmon_th_lo_up_v", 0.52, 0.58, "0.55 V +- 30 mV"), ("vcmon_th_lo_down_v", 0.52, 0.58, ""),
                  ("vcmon_meas_ok", 1, None, "outputs at their levels"),
                  ("kick_mv", None, 0.1, "step on vc <= 0.1 mV")],
        "div4_tspc": [("div4_ok_f0250", 1, None, "divides 250 MHz"), ("div4_ok_f0250s", 1, None, "slow edges"),
                      ("div4_ok_f2600", 1, None, "divides 2.6 GHz"),
                      ("div4_duty_pct_f1000", 47, 53, "duty 50 +- 3 %"),
                      ("div4_duty_pct_f2600", 47, 53, ""),
                      ("div4_cin_ck_ff", None, 10, "input <= 10 fF"),
                      ("div4_rst_ok", 1, None, "reset holds")],
        "div678": [("div678_ok_r00", 1, None, "/6"), ("div678_ok_r01", 1, None, "/7"),
                   ("div678_ok_r10", 1, None, "/8"), ("div678_fmax_ok", 1, None, "/7 at 500 MHz"),
                   ("div678_selfstart_ok_r00", 1, None, "self-start"), ("div678_selfstart_ok_r10", 1, None, ""),
                   ("div678_rst_ok", 1, None, "reset holds"), ("div678_tckq_ps_r10", None, None, "ck4 -> fb (ps)")],
        "div4_mon": [("div4_mon_ok", 1, None, "/4"), ("div4_mon_fmax_ok", 1, None, "/4 at 500 MHz"),
                     ("div4_mon_rst_ok", 1, None, "reset holds")],
        "outbuf": [("outbuf_rise_ps", None, 150, "edges <= 150 ps"), ("outbuf_fall_ps", None, 150, ""),
                   ("outbuf_duty_pct", 45, 55, "duty 45-55 %"), ("outbuf_meas_ok", 1, None, "all measured"),
                   ("outbuf_power_mw", None, None, "power (mW)")],
        "ring": [("fmin_mhz", None, 750, "range_low <= 750 MHz"),
                 ("fmax_mhz", 1000, None, "range_high >= 1000 MHz"),
                 ("overlap_min_pct", 10, None, "band overlap >= 10 % (lowest pair)"),
                 ("f_b12_085_mhz", None, None, "band 12, 0.85 V (MHz)"),
                 ("power_b12_085_mw", None, 6, "<= 6 mW"),
                 ("ck_swing_b00_vc0_pct", 90, None, "slowest setting oscillates, full swing"),
                 ("ck_max_off_v", None, 0.1 * vdd, "stops low with en = 0")],
        "loop": [("peaking_db_24", None, 3, "peaking <= 3 dB (the specification's row)"),
                 ("peaking_db_28", None, 3, ""), ("peaking_db_32", None, 3, ""),
                 ("bw_mhz_24", 0.6, 1.6, "bandwidth 0.6-1.6 MHz (the specification's row)"),
                 ("bw_mhz_28", 0.6, 1.6, ""), ("bw_mhz_32", 0.6, 1.6, ""),
                 ("lock_us_24", None, 20, "lock <= 20 us (the specification's row)"),
                 ("lock_us_28", None, 20, ""), ("lock_us_32", None, 20, ""),
                 ("zeta_24", None, None, "zeta (printed)"), ("zeta_28", None, None, ""), ("zeta_32", None, None, ""),
                 ("icp_ua_24", None, None, "Icp after trim (uA, printed)"), ("icp_ua_28", None, None, ""),
                 ("icp_ua_32", None, None, ""),
                 ("trim_code_24", None, None, "trim code (printed)"), ("trim_code_28", None, None, ""),
                 ("trim_code_32", None, None, "")],
        "ssc": [("phi_width_ps", 300, None, "phases >= 300 ps wide on the divider's clocks"),
                ("phi1_high_v", 0.9 * vdd, None, "full swing"), ("phi2_high_v", 0.9 * vdd, None, ""),
                ("gap_charge_phi1_ps", 80, None, "gaps >= 80 ps"), ("gap_phi1_phi2_ps", 80, None, ""),
                ("gap_phi2_charge_ps", 80, None, "")],
    }
    return c[block]

def main(argv):
    crossings = os.environ["CROSSINGS"].split()
    blocks = argv or list(BENCHES)
    for b in blocks:
        if b not in BENCHES:
            sys.exit("crossings: unknown block %s (%s)" % (b, ", ".join(BENCHES)))
    root = os.path.join("build", "run", "crossings")
    jobs = [(b, d, c) for c in crossings for b in blocks for d in BENCHES[b]]

    def run(job):
        b, d, c = job
        t0 = time.time()
        # spicerun reads the corner from the environment: run each deck in a child process
        import subprocess
        rundir = os.path.join(root, c)
        if d == "model":
            env = dict(os.environ, SIGNOFF_CORNER=c, SIGNOFF_DIR=os.path.join(rundir, "loop"),
                       FIT_JOBS=os.environ.get("FIT_JOBS", "3"))
            for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                env.pop(k, None)
            os.makedirs(rundir, exist_ok=True)
            log = os.path.join(rundir, "model_bench.out")
            with open(log, "w") as lf:
                rc = subprocess.run([sys.executable, "model/bench.py", "model"], env=env, stdout=lf,
                                    stderr=subprocess.STDOUT, timeout=7200).returncode
            figs, seen = {}, {}
            for l in open(log, errors="replace"):
                m = spicerun.FIGURE.match(l)
                if not m:
                    continue
                k, v = m.group(1), float(m.group(2))
                if k in PER_RATIO:
                    i = seen.get(k, 0)
                    seen[k] = i + 1
                    k = "%s_%d" % (k, (24, 28, 32)[i]) if i < 3 else k + "_extra"
                figs[k] = v
            if rc != 0:
                figs = {"__error__": "model bench exited %d (%s)" % (rc, log), "__partial__": figs}
            figs["__seconds__"] = time.time() - t0
            return job, figs
        if d in SIGNOFF_DECKS:
            deck, cells = SIGNOFF_DECKS[d]
            call = "s.run_deck(%r, %r, timeout=3600, extra_includes=[s.header()] + s.netlists(%r))" % (deck, rundir, cells)
        else:
            call = "s.run_deck('benches/blocks/%s.sp', %r, timeout=3600)" % (d, rundir)
        code = ("import sys, json; sys.path.insert(0, '.'); from model import spicerun as s\n"
                "try:\n  f = %s\n"
                "  print(json.dumps(f))\nexcept Exception as e:\n  print(json.dumps({'__error__': str(e)}))\n"
                % call)
        env = dict(os.environ, SIGNOFF_CORNER=c)
        env.pop("SIGNOFF_HEADER", None)
        env.pop("SIGNOFF_NETLIST", None)
        out = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True).stdout
        try:
            figs = json.loads(out.strip().splitlines()[-1])
        except Exception:
            figs = {"__error__": "no result from the runner: " + out[-300:]}
        if "__error__" in figs:
            # a deck that failed still shows what it printed, marked as such (never as a pass)
            name = os.path.splitext(os.path.basename(SIGNOFF_DECKS[d][0] if d in SIGNOFF_DECKS else d))[0]
            log = os.path.join(rundir, name + ".out")
            if os.path.exists(log):
                for l in open(log, errors="replace"):
                    m = spicerun.FIGURE.match(l)
                    if m:
                        figs.setdefault("__partial__", {})[m.group(1)] = float(m.group(2))
        figs["__seconds__"] = time.time() - t0
        if d == "osc":
            # osc prints overlap_pct once per adjacent pair: the row is the lowest of them
            ov = [float(l.split("=")[1]) for l in open(os.path.join(rundir, "osc.out"), errors="replace")
                  if l.startswith("overlap_pct = ")]
            if ov:
                (figs.setdefault("__partial__", {}) if "__error__" in figs else figs)["overlap_min_pct"] = min(ov)
        return job, figs

    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for (b, d, c), figs in pool.map(run, jobs):
            results[(b, d, c)] = figs
            err = figs.get("__error__")
            print("crossings: %-14s %-18s %6.0f s %s" % (d, c, figs["__seconds__"], "ERROR " + err if err else "ran"),
                  flush=True)

    run_errors, misses = 0, 0
    lines = ["| block | figure | budget | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    verdict = {}
    for b in blocks:
        per = {}
        for c in crossings:
            merged, failed = {}, set()
            for d in BENCHES[b]:
                f = results[(b, d, c)]
                if "__error__" in f:
                    run_errors += 1
                    failed.update(f.get("__partial__", {}))
                    merged.update(f.get("__partial__", {}))
                merged.update({k: v for k, v in f.items() if not k.startswith("__")})
            per[c] = (merged, failed)
        # bounds at each crossing's own supply (some are fractions of vdd)
        bounds = {c: {f: (lo, hi) for f, lo, hi, _ in checks(b, spicerun_vdd(c))} for c in crossings}
        for fig, _, _, text in checks(b, 1.8):
            cells = []
            for c in crossings:
                m, failed = per[c]
                lo_c, hi_c = bounds[c][fig]
                if fig not in m:
                    run_errors += 1
                    cells.append("**missing**")
                    continue
                v = m[fig]
                if fig in failed:
                    cells.append("%.4g (deck failed)" % v)
                    continue
                ok = (lo_c is None or v >= lo_c) and (hi_c is None or v <= hi_c)
                judged = lo_c is not None or hi_c is not None
                if judged and not ok:
                    misses += 1
                    verdict.setdefault(b, set()).add(c)
                cells.append(("%.4g" % v) + ("" if not judged else (" ok" if ok else " **FAIL**")))
            lines.append("| %s | %s | %s | %s |" % (b, fig, text, " | ".join(cells)))
    cost = ["", "| bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    for b in blocks:
        for d in BENCHES[b]:
            cost.append("| %s | %s |" % (d, " | ".join("%.0f s" % results[(b, d, c)]["__seconds__"] for c in crossings)))
    text = "\n".join(lines + cost) + "\n"
    os.makedirs(root, exist_ok=True)
    with open(os.path.join(root, "crossings.md"), "w") as f:
        f.write(text)
    with open(os.path.join(root, "figures.json"), "w") as f:
        json.dump({"%s/%s/%s" % k: v for k, v in results.items()}, f, indent=1, sort_keys=True)
    print(text)
    for b, cs in sorted(verdict.items()):
        print("crossings: %s misses its budget at %s" % (b, ", ".join(sorted(cs))))
    if run_errors:
        print("crossings: %d deck(s) or judged figure(s) missing: FAILED" % run_errors)
        return 1
    if misses:
        print("crossings: every deck ran; %d budget miss(es)" % misses)
        return 2
    print("crossings: every deck ran; every budget met")
    return 0

def spicerun_vdd(c):
    os.environ["SIGNOFF_CORNER"] = c
    try:
        return spicerun.vdd()
    finally:
        del os.environ["SIGNOFF_CORNER"]

sys.exit(main(sys.argv[1:]))
EOF

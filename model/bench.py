#!/usr/bin/env python3
# ---- bench.py  model and loop command benches ----------------------------------------------------
import math
import os
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import spicerun  # noqa: E402
import fit as fitmod  # noqa: E402
import loop as loopmod  # noqa: E402

RATIOS = (24, 28, 32)
# the loop bench's row figures and the run that makes each (the settling run A, the ten periods B)
ROW_RUN = {"freq_error_ppm": "run_a", "spe_before_trim_ps": "run_a", "ref_spur_dbc": "run_a",
           "step_error_pct": "run_a", "vc_park_pull_mv": "run_a", "spe_ps": "run_a",
           "cycle_count_error": "run_b", "correction_fc": "run_b", "fmon_count_error": "run_b",
           "power_mw": "run_b"}


def say(name, value):
    print("%s = %.6g" % (name, value), flush=True)


def note(text):
    print("model bench: " + text, flush=True)


def rundir_of(mode):
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        d = os.path.join(ROOT, "build", "run", "model", spicerun.corner())
    d = os.path.join(d, mode)
    os.makedirs(d, exist_ok=True)
    return d


def do_fit(rd, detect=True, dac=True):
    t0 = time.time()
    # the fit's runs four at once: at the start of a sign-off run four such fits (one a corner, shared
    # with the loop bench: fit.share_dir) run beside the loop benches' DAC runs and the osc bench
    p = fitmod.fit(os.path.join(rd, "fit"), jobs=int(os.environ.get("FIT_JOBS", "4")), log=note,
                   detect=detect, dac=dac, share=fitmod.share_dir())
    path = os.path.join(rd, "params.txt")
    fitmod.write_params(p, path)
    say("fit_s", time.time() - t0)
    note("parameters in %s" % path)
    return p, path


def model_bench():
    rd = rundir_of("model")
    failures = []
    # the DAC code by code serves the loop bench's balance code only; the rest of the fit is the
    # loop bench's too at its corners (fit.share_dir), so it runs at the loop bench's priority
    p, ppath = do_fit(rd, dac=False)
    # the rest is off the longest path of a sign-off run (the loop bench's run A): its simulations
    # yield the cores to the loop bench's (every child process inherits this)
    os.nice(5)
    sol = {}
    for n in RATIOS:
        sol[n] = loopmod.solve(p, n)
    # the rows: one line per ratio under the same name
    for n in RATIOS:
        say("peaking_db", sol[n]["peaking_db"])
    for n in RATIOS:
        say("bw_mhz", sol[n]["bw_hz"] / 1e6)
    for n in RATIOS:
        r = sol[n]
        say("fn_mhz_%d" % n, r["fn"] / 1e6)
        say("zeta_%d" % n, r["zeta"])
        say("loop_gain_%d" % n, r["loop_gain"])
        say("band_%d" % n, r["band"])
        say("vc_lock_%d" % n, r["vc_lock"])
        say("kvf_%d" % n, r["kvf"])
        say("trim_code_%d" % n, r["trim_code"])
        say("trim_at_end_%d" % n, 1 if r["trim_end"] else 0)
        say("veq_reset_%d" % n, r["veq_reset"])
        say("spe_model_before_trim_ps_%d" % n, r["spe_before_trim_s"] * 1e12)
        say("g_us_%d" % n, r["g"] * 1e6)
        say("icp_ua_%d" % n, r["icp"] * 1e6)
        if r["zeta"] < 0.5:
            note("zeta at N = %d is %.3f, under the architecture's 0.5" % (n, r["zeta"]))
        if not 0.65 <= r["loop_gain"] <= 1.5:
            note("loop-gain factor at N = %d is %.2f, outside x0.65-1.5 of nominal (R5)" % (n, r["loop_gain"]))
        if abs(r["vc_lock"] - 0.85) > 0.2:
            note("vc_lock at N = %d is %.3f V, more than 0.2 V from 0.85 V (R4)" % (n, r["vc_lock"]))

    # The three parts below are independent: they run side by side (one ngspice or Verilator
    # process each) and print in a fixed order once all have ended.
    def part_lock():
        # lock time: the RTL around the real-number models, with this corner's parameters
        sys.path.insert(0, os.path.join(ROOT, "tb"))
        from lock_time import lock_times  # noqa: E402
        lt = lock_times(ppath, os.path.join(rd, "lock"), RATIOS)
        out = []
        for n in RATIOS:
            if n not in lt:
                raise RuntimeError("no lock time for N = %d" % n)
            out.append(("lock_us", lt[n]))
        return out

    def part_noise():
        # noise budget at 1 GHz with the loop of N = 32, at the slow corners only: the row jitter is
        # judged at ss, and four model benches share the machine with three loop benches
        if not spicerun.corner().startswith("ss"):
            note("noise budget not run at %s: the row jitter is judged at ss_125C_1v71 (its "
                 "figures at another corner: model/noise.py --params)" % spicerun.corner())
            return []
        import noise  # noqa: E402
        r32 = sol[32]
        nb = noise.budget(os.path.join(rd, "noise"), r32["fn"], r32["zeta"], icp_a=r32["icp"],
                          n=32, f0_hz=32 * fitmod.FREF, t_on_s=p["pfd_on_s"],
                          x=noise.sensing_x(p, r32), code=r32["trim_code"])
        out = []
        for k, v in nb.items():
            if k == "jitter_ps" or isinstance(v, dict) or isinstance(v, (list, tuple)):
                continue
            if isinstance(v, (int, float)) and math.isfinite(v):
                out.append(("noise_" + k, v))
        if not (isinstance(nb.get("jitter_ps"), float) and math.isfinite(nb["jitter_ps"]) and nb["jitter_ps"] > 0):
            raise RuntimeError("no jitter figure")
        out.append(("jitter_ps", nb["jitter_ps"]))
        return out

    def part_phases():
        # the sensing circuit's phases on the divider's own ck4 and ck2 at 1 GHz (F1)
        figs = spicerun.run_deck("benches/blocks/ssc_phases_tb.sp", os.path.join(rd, "phases"),
                                 need=("phi_width_ps",))
        out = [("ssc_" + k, figs[k]) for k in ("phi1_width_ps", "phi2_width_ps", "phi1_high_v",
                                              "phi2_high_v") if k in figs]
        out.append(("phi_width_ps", figs["phi_width_ps"]))
        return out

    parts = (("lock time", "lock_time_s", part_lock), ("noise budget", "noise_s", part_noise),
             ("sensing phases", "phases_s", part_phases))

    def timed(fn):
        t0 = time.time()
        try:
            return fn(), None, time.time() - t0
        except Exception as e:  # a missing module, tool or figure is a failure, never a value
            return None, e, time.time() - t0

    with ThreadPoolExecutor(max_workers=len(parts)) as ex:
        futs = [(name, cost, ex.submit(timed, fn)) for name, cost, fn in parts]
        for name, cost, fu in futs:
            out, err, dt = fu.result()
            if err is not None:
                failures.append("%s: %s" % (name, err))
            else:
                for k, v in out:
                    say(k, v)
            say(cost, dt)

    if failures:
        for f in failures:
            note("FAILED: " + f)
        return 1
    return 0


def loop_bench():
    rd = rundir_of("loop")
    p, ppath = do_fit(rd)
    r32 = loopmod.solve(p, 32)
    say("band_model", r32["band"])
    say("trim_code_model", r32["trim_code"])
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    missing = [f for f in ("run_a.py", "run_b.py") if not os.path.exists(os.path.join(ROOT, "benches", f))]
    if missing:
        note("FAILED: %s not in the project yet; the loop bench cannot run" % ", ".join(missing))
        return 1
    try:
        import run_a  # noqa: E402
        import run_b  # noqa: E402
    except Exception as e:
        note("FAILED: run A or run B cannot be imported: %s" % e)
        return 1
    lacking = [m.__name__ for m in (run_a, run_b) if not callable(getattr(m, "run", None))]
    if lacking:
        note("FAILED: %s has no run(params, rundir) yet; the loop bench cannot run" % ", ".join(lacking))
        return 1

    def a():
        return run_a.run(p, os.path.join(rd, "run_a"))

    def b():
        return run_b.run(p, os.path.join(rd, "run_b"), band=r32["band"], code=r32["trim_code"])

    res, failures = {}, []
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {"run_a": ex.submit(a), "run_b": ex.submit(b)}
        for k, fu in futs.items():
            try:
                res[k] = fu.result()
            except Exception as e:
                failures.append("%s: %s" % (k, e))
                traceback.print_exc()
    # Each row's figure comes from one run (architecture.md, "Benches and CI"); the same name from
    # the other run, and any other name both runs print, is printed with its run's prefix.
    both = set(res.get("run_a", {})) & set(res.get("run_b", {}))
    for k, figs in res.items():
        for name, v in figs.items():
            if not isinstance(v, (int, float)) or isinstance(v, bool):
                continue
            owner = ROW_RUN.get(name)
            plain = (owner == k) if owner else (name not in both)
            say(name if plain else "%s_%s" % (k, name), v)
    for name, owner in ROW_RUN.items():
        if owner in res and name not in res[owner]:
            failures.append("%s printed no %s" % (owner, name))
    if failures:
        for f in failures:
            note("FAILED: " + f)
        return 1
    return 0


def main(argv):
    if not argv or argv[0] not in ("model", "loop"):
        print("usage: bench.py model|loop")
        return 2
    try:
        return model_bench() if argv[0] == "model" else loop_bench()
    except (fitmod.FitError, loopmod.LoopError, spicerun.SpiceError) as e:
        note("FAILED: %s" % e)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

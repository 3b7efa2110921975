#!/usr/bin/env python3
"""friar-clock `flow` command bench (no corners): the logic (rtl/*.sv) through the OpenROAD flow
on sky130hd (flow/run.sh), timed at the flow's slow and fast corners (flow/sta.tcl, 5 % derates),
routed and checked.

Prints the judged figures as plain `name = number` lines (signoff names them flow.NAME):
    setup_slack_ns = X    worst setup (and recovery, max-delay) slack over the slow and fast corners
    hold_slack_ns = X     worst hold (and removal) slack over both corners
    violations = N        DRC markers (the router's, after its last iteration, and KLayout's deck on
                          the GDS) + nets breaking the antenna rule + unrouted nets
and, as further figures: area_um2 (the placed standard cells with logic: everything but taps,
decaps and fillers), die_width_um, die_height_um, core_width_um, core_height_um, flow_minutes;
informative lines start `flow:`.
Exits non-zero when the flow fails or any report is missing or unreadable: a figure that was not
measured is never printed as a number.
Cost: one flow run, about 8 minutes wall and 11 minutes of CPU with two threads on this machine at
normal priority (run F in doc/blocks/flow.md, "Time"; 21 minutes of CPU before the routing
settings of flow/config.mk); under the sign-off it runs at a lower priority.
Usage: python3 benches/flow.py [WORK]
    WORK holding report/ from an earlier flow/run.sh: read its reports, run nothing.
    Otherwise run flow/run.sh into WORK (default $SIGNOFF_DIR/flow under signoff, else
    build/flow/run).
"""
import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class Missing(Exception):
    pass


def read_keys(path):
    """`key = value` lines of one of sta.tcl's reports."""
    if not path.is_file():
        raise Missing("%s missing" % path)
    keys = dict(re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.M))
    if not keys:
        raise Missing("%s holds no figures" % path)
    return keys


def number(keys, key, path):
    try:
        v = float(keys[key])
    except (KeyError, ValueError):
        raise Missing("%s: no number for %s" % (path, key))
    if not math.isfinite(v):
        raise Missing("%s: %s is %s" % (path, key, keys[key]))
    return v


def router_drc(work):
    """The detailed router's DRC count after its last iteration (its metrics file), checked against
    its marker report when that exists."""
    log = work / "logs" / "sky130hd" / "friar_ctrl" / "base"
    metrics = log / "5_2_route.json"
    if not metrics.is_file():
        raise Missing("%s missing" % metrics)
    data = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in data:
        raise Missing("%s: no %s" % (metrics, key))
    n = int(data[key])
    rpt = work / "reports" / "sky130hd" / "friar_ctrl" / "base" / "5_route_drc.rpt"
    if rpt.is_file():
        markers = len(re.findall(r"^\s*violation type", rpt.read_text(), re.M))
        if markers != n:
            raise Missing("router DRC: metrics say %d, %s lists %d" % (n, rpt, markers))
    return n


def klayout_drc(work):
    """Markers of the platform's KLayout DRC deck on the final GDS (ORFS `make drc`)."""
    db = work / "reports" / "sky130hd" / "friar_ctrl" / "base" / "6_drc.lyrdb"
    if not db.is_file():
        raise Missing("%s missing" % db)
    try:
        root = ET.parse(db).getroot()
    except ET.ParseError as e:
        raise Missing("%s unreadable: %s" % (db, e))
    cats = root.findall("./categories/category")
    if not cats:
        raise Missing("%s lists no rules: the deck did not run" % db)
    items = root.find("items")
    if items is None:
        raise Missing("%s has no items section" % db)
    per_rule = {}
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip("'")
        per_rule[cat] = per_rule.get(cat, 0) + 1
    return sum(per_rule.values()), per_rule, len(cats)


def area_by_module(path):
    """Informative: each instance's area in the hierarchical map of the same RTL (run.sh), largest
    first. Not judged; a missing file only says so."""
    if not path.is_file():
        return ["area by module: %s missing" % path]
    text = path.read_text()
    rows = re.findall(r"Chip area for module '\\(\S+?)': ([0-9.]+)\n\s+of which used for sequential "
                      r"elements: ([0-9.]+)", text)
    top = re.search(r"Chip area for top module '\\\S+': ([0-9.]+)", text)
    if not rows or not top:
        return ["area by module: %s unreadable" % path]
    total = float(top.group(1))
    out = ["area by module (hierarchical map at tt, %.0f um2 in all; the top's own cells as friar_ctrl):" % total]
    for name, area, seq in sorted(rows, key=lambda r: -float(r[1])):
        inst = name.split(".")[-1] if "$" in name else name
        out.append("  %-10s %8.0f um2  %4.1f %%  flops %4.0f %%" % (
            inst, float(area), 100 * float(area) / total, 100 * float(seq) / max(float(area), 1e-9)))
    return out


def main(argv):
    if len(argv) > 1:
        work = Path(argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow" / "run"
    if len(argv) <= 1:
        # the flow is off the sign-off run's longest path (the loop bench): it yields the cores
        os.nice(5)
    rep = work / "report"
    if len(argv) > 1 and rep.is_dir():
        print("flow: reading the reports of %s (no run)" % work)
    else:
        print("flow: running flow/run.sh into %s" % work)
        r = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                           capture_output=True, text=True)
        sys.stdout.write("".join("flow: %s\n" % l for l in r.stdout.splitlines()))
        if r.returncode != 0:
            sys.stderr.write(r.stderr[-4000:])
            print("flow: flow/run.sh failed (rc %d)" % r.returncode, file=sys.stderr)
            return 1

    try:
        sta = {c: read_keys(rep / ("sta_%s.rpt" % c)) for c in ("slow", "fast")}
        lay = read_keys(rep / "layout.rpt")
        setup = min(number(sta[c], "setup_slack_ns", rep) for c in sta)
        hold = min(number(sta[c], "hold_slack_ns", rep) for c in sta)
        drt = router_drc(work)
        kl, per_rule, nrules = klayout_drc(work)
        ant = int(number(lay, "antenna_violating_nets", rep / "layout.rpt"))
        unr = int(number(lay, "unrouted_nets", rep / "layout.rpt"))
        area = number(lay, "area_um2", rep / "layout.rpt")
        gaps = {c: (int(number(sta[c], "check_setup_warnings", rep)), int(number(sta[c], "unbounded_crossings", rep)))
                for c in sta}
        sizes = {k: number(lay, k, rep / "layout.rpt")
                 for k in ("die_width_um", "die_height_um", "core_width_um", "core_height_um")}
    except (Missing, OSError, ValueError) as e:
        print("flow: %s" % e, file=sys.stderr)
        return 1
    for c, (warn, unb) in gaps.items():
        if warn or unb:
            print("flow: at %s the timing does not cover every path: %d check_setup warnings, %d crossings "
                  "without a bound (listed in %s); no slack is printed" % (c, warn, unb, rep / ("paths_%s.rpt" % c)),
                  file=sys.stderr)
            return 1

    try:
        minutes = read_keys(rep / "time.txt").get("flow_minutes")
    except Missing:
        minutes = None
    commit = (rep / "commit.txt").read_text().strip() if (rep / "commit.txt").is_file() else "?"
    dirty = (rep / "dirty.txt").read_text().split() if (rep / "dirty.txt").is_file() else []
    print("flow: sources of commit %s%s" % (commit, " with local changes" if dirty else ""))
    for c in ("slow", "fast"):
        k = sta[c]
        print("flow: %s (%s, RC x%s): setup %s ns, hold %s ns; per clock setup/hold: %s" % (
            c, k.get("liberty"), k.get("rc_factor"), k["setup_slack_ns"], k["hold_slack_ns"],
            ", ".join("%s %s/%s" % (ck, k.get(ck + "_setup_slack_ns", "-"), k.get(ck + "_hold_slack_ns", "-"))
                      for ck in ("ref", "ck16", "pclk"))))
        print("flow: %s: slew violations %s, capacitance violations %s" % (
            c, k.get("max_slew_violations"), k.get("max_cap_violations")))
    print("flow: router DRC %d, KLayout DRC %d over %d rules%s, antenna nets %d, unrouted nets %d" % (
        drt, kl, nrules, (" (" + ", ".join("%s %d" % kv for kv in sorted(per_rule.items())) + ")") if per_rule else "",
        ant, unr))
    print("flow: cells %s, physical-only area %s um2" % (lay.get("cells"), lay.get("physical_only_area_um2")))
    for line in re.findall(r"^master (.*)$", (rep / "layout.rpt").read_text(), re.M):
        print("flow:   %s" % line)
    for line in area_by_module(rep / "area_by_module.txt"):
        print("flow: %s" % line)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    print("violations = %d" % (drt + kl + ant + unr))
    print("area_um2 = %.1f" % area)
    for k, v in sizes.items():
        print("%s = %.2f" % (k, v))
    if minutes is not None:
        print("flow_minutes = %s" % minutes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Writes the README's table of results from a sign-off run: every row of the specification (the
locked limits file and the project's own rows in signoff/friar_clock.toml), its figure, its limit,
the value at each corner (the worst of the values a bench printed under the figure's name there;
"a..b" where a row has a range or several values that matter), and its status. An unmet row names
its reason from signoff/pending. The table goes between the README's two marker lines.

Usage: python3 tools/results_table.py RUN_FOLDER [RUN_NAME]
    RUN_FOLDER  a sign-off run's folder, e.g. build/signoff/friar_clock (spec/values.csv in it)
    RUN_NAME    the words that name the run in the README (default: the folder)
"""
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89", "ff_125C_1v71")
SHORT = {"tt_27C_1v80": "tt", "ss_125C_1v71": "ss", "ff_m40C_1v89": "ff", "ff_125C_1v71": "ffh"}
BEGIN = "<!-- results table: written by tools/results_table.py; do not edit by hand -->"
END = "<!-- end of results table -->"


def rows():
    out = []
    for path in ("signoff/friar_clock.limits.toml", "signoff/friar_clock.toml"):
        with open(os.path.join(ROOT, path), "rb") as f:
            out += tomllib.load(f).get("spec", [])
    return out


def limit_text(r):
    u = {"us": "µs"}.get(r.get("unit", ""), r.get("unit", ""))
    lo, hi = r.get("min"), r.get("max")
    if lo is not None and hi is not None and not (r["name"].endswith("spur") or lo < -100):
        s = "%g to %g %s" % (lo, hi, u)
    elif hi is not None:
        s = "≤ %g %s" % (hi, u)
    else:
        s = "≥ %g %s" % (lo, u)
    return s + (" (stretch)" if r.get("stretch") else "")


def fmt(v):
    a = abs(v)
    if a >= 1000:
        return "%.0f" % v
    if a >= 100:
        return "%.1f" % v
    if a >= 10:
        return "%.4g" % v
    if a >= 1:
        return "%.3g" % v
    if a == 0:
        return "0"
    return "%.2g" % v


def pending():
    reasons = {}
    for line in open(os.path.join(ROOT, "signoff/pending")):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        key, _, why = s.partition(" ")
        m = re.match(r"friar_clock:spec:(\w+)$", key)
        if m:
            reasons[m.group(1)] = why.strip()
    return reasons


def main(argv):
    if not argv:
        sys.exit(__doc__)
    run = argv[0]
    name = argv[1] if len(argv) > 1 else run
    vals = {}
    path = os.path.join(run, "spec", "values.csv")
    for rec in csv.DictReader(open(path)):
        vals.setdefault((rec["row"], rec["where"]), []).append(float(rec["value"]))
    why = pending()
    lines = [BEGIN, "",
             "Figures of %s (tools/results_table.py from its spec/values.csv). Each cell is the worst value "
             "the row's bench printed at that corner (lo..hi where the row has a range); a blank cell is a "
             "corner where the row is not judged; \"not measured\" a corner where it is judged and the run printed "
             "no figure for it (a bench that failed or timed out there). ffh is ff_125C_1v71, fast and hot at "
             "low supply." % name, "",
             "| row | figure | limit | %s | status |" % " | ".join(SHORT[c] for c in CORNERS),
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for r in rows():
        corners = r.get("corners")
        if corners is None:
            corners = list(CORNERS)
        cells, bad, missing, measured = [], [], [], 0
        for c in CORNERS:
            # rows with no corner (logic, flow) are filed under the run's single place
            v = vals.get((r["name"], c))
            if v is None and c == "tt_27C_1v80":
                v = next((vv for (rn, w), vv in vals.items() if rn == r["name"] and w not in CORNERS), None)
            if v is None:
                cells.append("not measured" if c in corners else "")
                if c in corners:
                    missing.append(SHORT[c])
                continue
            measured += 1
            lo, hi = min(v), max(v)
            if r.get("min") is not None and r.get("max") is not None and lo != hi:
                cells.append("%s..%s" % (fmt(lo), fmt(hi)))
            elif r.get("max") is not None and r.get("min") is None:
                cells.append(fmt(hi))
            else:
                cells.append(fmt(lo) if r.get("min") is not None else fmt(hi))
            fail = (r.get("max") is not None and hi > r["max"]) or (r.get("min") is not None and lo < r["min"])
            if fail:
                bad.append(SHORT[c])
        listed = ": pending (signoff/pending)" if r["name"] in why else ""
        if measured == 0:
            status = "not measured" + listed
        elif bad and r.get("stretch"):
            status = "stretch, missed at %s (gates nothing)" % ", ".join(bad)
        elif bad:
            status = "missed at %s" % ", ".join(bad) + listed
        elif missing:
            status = "met at %s; not measured at %s" % (
                ", ".join(SHORT[c] for c in CORNERS if c in corners and SHORT[c] not in missing), ", ".join(missing))
        else:
            status = "met"
        if measured and bad and missing:
            status += "; not measured at %s" % ", ".join(missing)
        lines.append("| %s | %s | %s | %s | %s |" % (r["name"], r["figure"], limit_text(r), " | ".join(cells), status))
    lines += ["", END]
    readme = os.path.join(ROOT, "README.md")
    text = open(readme).read()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results-table markers")
    a, b = text.index(BEGIN), text.index(END) + len(END)
    open(readme, "w").write(text[:a] + "\n".join(lines) + text[b:])


if __name__ == "__main__":
    main(sys.argv[1:])

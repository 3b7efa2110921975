#!/usr/bin/env python3
"""Writes doc/datasheet.md, friar-clock's datasheet, from a sign-off run and the project's sources:

- the specification's rows (signoff/friar_clock.limits.toml and the project's own rows in
  signoff/friar_clock.toml) with their limits, the figure at each corner from the run's
  spec/values.csv (the worst value the row's bench printed there), signoff's status from the run's
  spec/table.md, and each figure's source (osc / model / run A / run B / lock / logic / flow, and
  the netlist it ran on: schematic; no layout is extracted yet). A row with no figure at a corner
  where it is judged is printed "not measured" with its reason from signoff/pending, never as a
  number;
- the ports (spice/pll_core.spice and rtl/friar_ctrl.sv), the registers (rtl/regs.sv);
- the area: drawn cells (layout/, their notes' figures), the figure each cell's note
  (doc/blocks/CELL.md) gives, and the sum of device areas from the schematic netlists (the run's
  netlists/, else build/netlists/: an estimate); the logic's from the run's flow bench, else
  doc/blocks/flow.md, else doc/blocks/logic.md's synthesis;
- the power figures of the run; the open items (signoff/pending, each reason shortened).

Usage: python3 tools/datasheet.py [--from RUN_FOLDER] [--out FILE] [--name TEXT] [--pending FILE]
                                  [--pending-name TEXT]
    --from   a sign-off run's folder (default build/signoff/friar_clock: spec/table.md and
             spec/values.csv in it)
    --out    default doc/datasheet.md
    --name   the words that name the run in the datasheet (default: the folder and its date)
    --pending  the open items' file (default signoff/pending); --pending-name names it
Exits 1, writing nothing, when the run's table or values are missing or cannot be parsed, or a row
of the specification is not in its table.
"""
import argparse
import csv
import datetime
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from bench import ROW_RUN  # noqa: E402  (which run of the loop bench makes each loop figure)
sys.path.insert(0, str(ROOT / "tools"))
from results_table import fmt, limit_text  # noqa: E402  (the README table's limit and number forms)

CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89", "ff_125C_1v71")
SHORT = {"tt_27C_1v80": "tt", "ss_125C_1v71": "ss", "ff_m40C_1v89": "ff", "ff_125C_1v71": "ffh"}
TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_SOURCE = {
    "phi_width_ps": "model bench: transistor sensing circuit on the divider's own clocks",
    "peaking_db": "model: loop equations with the fit of the block benches",
    "bw_mhz": "model: loop equations with the fit of the block benches",
    "lock_us": "model: RTL around the real-number models (Verilator)",
    "jitter_ps": "model: noise budget (ISF and .noise), an estimate",
}
RUN_TEXT = {"run_a": "run A (settling run: behavioural ring and dividers, the rest transistors)",
            "run_b": "run B (whole transistor loop started in lock, ten periods)"}
POWER_UP = ("Power-up order: CTRL.en is set only after VDD is within 1.71-1.89 V, and the bias then needs "
            "its start-up time (0.8 µs after en, inside the sequencer's bias wait of 32 reference periods, "
            "1.02 µs) before the loop closes. With en held high through a slow supply ramp the bias currents "
            "were seen not to start. rst_n held low through the ramp keeps en low, so a power-on reset that "
            "covers the ramp meets this order; a supply switched on after CTRL.en was written does not.")
NETLIST_TEXT = {"schematic": "schematic netlist", "configured": "no netlist"}


class DataError(RuntimeError):
    pass


def spec_rows():
    out = []
    for path in ("signoff/friar_clock.limits.toml", "signoff/friar_clock.toml"):
        with open(ROOT / path, "rb") as f:
            out += tomllib.load(f).get("spec", [])
    return out


def read_table(path):
    """signoff's spec/table.md: a list of dicts with TABLE_HEAD's keys."""
    if not path.is_file():
        raise DataError("%s is missing" % path)
    rows, head = [], None
    for line in open(path, encoding="utf-8"):
        s = line.strip()
        if not s.startswith("|"):
            continue
        cells = [c.strip() for c in s.strip("|").split("|")]
        if head is None:
            head = cells
            if head != TABLE_HEAD:
                raise DataError("%s: header %r is not signoff's spec table" % (path, head))
            continue
        if all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        if len(cells) != len(TABLE_HEAD):
            raise DataError("%s: a row with %d cells: %s" % (path, len(cells), s[:80]))
        rows.append(dict(zip(TABLE_HEAD, cells)))
    if head is None or not rows:
        raise DataError("%s holds no table" % path)
    return rows


def read_values(path):
    if not path.is_file():
        raise DataError("%s is missing" % path)
    vals = {}
    with open(path, newline="") as f:
        r = csv.DictReader(f)
        if not r.fieldnames or not {"row", "where", "value", "unit", "netlist"} <= set(r.fieldnames):
            raise DataError("%s: columns %r are not signoff's values" % (path, r.fieldnames))
        for rec in r:
            try:
                v = float(rec["value"])
            except (TypeError, ValueError):
                raise DataError("%s: value %r of row %s is not a number" % (path, rec["value"], rec["row"]))
            vals.setdefault((rec["row"], rec["where"]), []).append((v, rec["netlist"]))
    return vals


PENDING = ROOT / "signoff" / "pending"
PENDING_NAME = "`signoff/pending`"


def pending():
    reasons = {}
    for line in open(PENDING):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        key, _, why = s.partition(" ")
        reasons[key] = why.strip()
    return reasons


def shorten(text, n=170):
    text = " ".join(text.split())
    if len(text) <= n:
        return text
    cut = text[:n].rsplit(" ", 1)[0].rstrip(",;:(")
    return cut + " …"


def source_of(figure):
    bench, name = figure.split(".", 1)
    if bench == "osc":
        return "osc: transistor ring with its loads"
    if bench == "model":
        return MODEL_SOURCE.get(name, "model")
    if bench == "loop":
        run = ROW_RUN.get(name)
        if run is None:
            raise DataError("figure %s: model/bench.py names no run for it" % figure)
        return RUN_TEXT[run]
    if bench == "lock":
        return "lock: whole transistor loop alone"
    if bench == "logic":
        return "logic: bench on the model (no corner)"
    if bench == "flow":
        return "flow: the logic's OpenROAD flow"
    return bench


def cell_value(r, vs):
    lo, hi = min(vs), max(vs)
    if r.get("min") is not None and r.get("max") is not None and lo != hi:
        return "%s..%s" % (fmt(lo), fmt(hi))
    if r.get("max") is not None and r.get("min") is None:
        return fmt(hi)
    return fmt(lo) if r.get("min") is not None else fmt(hi)


def spec_section(rows, table, vals, why):
    by_key = {}
    for t in table:
        by_key.setdefault(t["Row"], []).append(t)
    out = ["| row | limit | %s | source | signoff's status |" % " | ".join(SHORT[c] for c in CORNERS),
           "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    notes = []
    for r in rows:
        key = r.get("about") or r["name"]
        trs = by_key.get(key) or by_key.get(r["name"])
        if not trs:
            raise DataError("row %s is not in the run's table" % r["name"])
        tr = trs.pop(0)
        corners = r.get("corners") or list(CORNERS)
        cells, nets, missing = [], set(), []
        for c in CORNERS:
            v = vals.get((r["name"], c))
            if v is None and c == "tt_27C_1v80" and r.get("corners") and len(r["corners"]) == 1:
                v = next((vv for (rn, w), vv in vals.items() if rn == r["name"] and w not in CORNERS), None)
            if c not in corners and v is None:
                cells.append("")
                continue
            if v is None:
                cells.append("not measured")
                missing.append(SHORT[c])
                continue
            cells.append(cell_value(r, [x for x, _ in v]))
            nets |= {n for _, n in v}
        src = source_of(r["figure"])
        if nets - {"configured"}:
            src += "; " + ", ".join(sorted(NETLIST_TEXT.get(n, n) for n in nets - {"configured"}))
        status = tr["Status"] or "—"
        out.append("| %s (`%s`) | %s | %s | %s | %s |" % (r["name"], r["figure"], limit_text(r),
                                                        " | ".join(cells), src, status))
        if missing:
            reason = why.get("friar_clock:spec:%s" % r["name"])
            notes.append("- **%s**, not measured at %s: %s" % (r["name"], ", ".join(missing),
                         shorten(reason) if reason else "a stretch row (gates nothing); %s records no reason for it"
                         % PENDING_NAME if r.get("stretch") else "%s records no reason for it" % PENDING_NAME))
    return out, notes


def ports_section():
    core = []
    for line in open(ROOT / "spice" / "pll_core.spice"):
        m = re.match(r"\*\s{3}(\S+(?:, \S+)?)\s{2,}(.+)$", line.rstrip())
        if m and not line.startswith("* Wire"):
            core.append((m.group(1), m.group(2).strip()))
        if line.startswith(".subckt"):
            break
    logic = []
    text = open(ROOT / "rtl" / "friar_ctrl.sv").read()
    body = text[text.index("module friar_ctrl"):text.index(");")]
    for m in re.finditer(r"^[ \t]*(input|output)[ \t]+logic[ \t]*(\[[^\]]+\])?[ \t]*(\w+),?[ \t]*(?://[ \t]*(.*))?$",
                         body, re.M):
        logic.append((m.group(1), m.group(2) or "", m.group(3), (m.group(4) or "").strip()))
    # the logic's own port table (doc/blocks/logic.md) has a meaning for every port
    told = {}
    lp = ROOT / "doc" / "blocks" / "logic.md"
    if lp.is_file():
        sec = open(lp).read().split("## Ports", 1)
        if len(sec) == 2:
            for line in sec[1].split("\n## ", 1)[0].splitlines():
                c = [x.strip() for x in line.strip().strip("|").split("|")]
                if len(c) == 4 and c[0] not in ("port", "---"):
                    for nm in c[0].split(","):
                        told[re.sub(r"\[.*\]", "", nm.strip())] = c[3]
    if not core or not logic:
        raise DataError("ports: spice/pll_core.spice or rtl/friar_ctrl.sv not parsed")
    pins_core = {"ref_in": "in", "clk_out": "out", "vdd, vss": "supply"}
    pins_logic = ("rst_n", "pclk", "psel", "penable", "pwrite", "paddr", "pwdata", "prdata", "pready",
                  "pslverr", "lock")
    out = ["| pin | direction | meaning | from |", "|---|---|---|---|"]
    for name, meaning in core:
        if name in pins_core:
            out.append("| %s | %s | %s | analog core (`spice/pll_core.spice`) |" % (name, pins_core[name], meaning))
    for d, w, name, meaning in logic:
        if name in pins_logic:
            meaning = told.get(name) or meaning
            out.append("| %s%s | %s | %s | logic (`rtl/friar_ctrl.sv`) |" % (name, w, d, meaning))
    inner = [n for n, _ in core if n not in pins_core]
    core_names = set()
    for n in inner:
        core_names |= {x.strip() for x in re.split(r"[,\s]+", n)}
    # logic ports that no port of spice/pll_core.spice carries yet (a block not in the core's netlist)
    loose = ["%s%s (%s)" % (name, w, meaning or d) for d, w, name, meaning in logic
             if name not in pins_logic and name != "ref_clk" and name not in core_names
             and not any(x.startswith(name) for x in core_names) and name not in ("band", "trim")]
    out += ["", "Between the analog core and the logic, inside the IP: %s (the logic's `ref_clk` is "
            "`ref_in`)." % ", ".join(inner)]
    if loose:
        out.append("Logic ports that `spice/pll_core.spice` does not carry yet: %s." % "; ".join(loose))
    return out


def registers_section():
    regs, cur = [], None
    for line in open(ROOT / "rtl" / "regs.sv"):
        if not line.startswith("//"):
            if regs:
                break
            continue
        m = re.match(r"//\s+0x([0-9A-Fa-f]{2})\s+(\w+)\s+(RO|RW|W1C|WO)\s+(.*)$", line.rstrip())
        if m:
            cur = [m.group(1).upper(), m.group(2), m.group(3), m.group(4).strip()]
            regs.append(cur)
        elif cur is not None and re.match(r"//\s{6,}\S", line):
            cur[3] += " " + line[2:].strip()
    if not regs:
        raise DataError("rtl/regs.sv: no register comments parsed")
    out = ["| address | name | access | fields (reset) |", "|---|---|---|---|"]
    out += ["| 0x%s | %s | %s | %s |" % (a, n, acc, " ".join(t.split()).replace("|", "/")) for a, n, acc, t in regs]
    return out


def device_area(netlist):
    """Sum of device areas in a schematic netlist, um2: (mos, resistors, mim)."""
    mos = res = mim = 0.0
    lines = []
    for line in open(netlist):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    for line in lines:
        if not line[:1] in "Xx":
            continue
        kv = {k.lower(): v for k, v in re.findall(r"\b(\w+)=([0-9.eE+-]+)(?=\s|$)", line)}
        m = float(kv.get("m", 1))
        try:
            if "fet_" in line:
                mos += float(kv["w"]) * float(kv["l"]) * m
            elif "__res_" in line:
                w = re.search(r"_(\d)p(\d+)\b", line)
                res += (float("%s.%s" % w.groups()) if w else 0.35) * float(kv["l"]) * m
            elif "cap_mim" in line:
                mim += float(kv["w"]) * float(kv["l"]) * m      # MF repeats m in the kit's symbols
        except KeyError as e:
            raise DataError("%s: a device with no %s: %s" % (netlist, e, line[:60]))
    return mos, res, mim


def note_area(cell):
    """The sentence of doc/blocks/CELL.md that gives the cell's area, or None."""
    p = ROOT / "doc" / "blocks" / ("%s.md" % cell)
    if not p.is_file():
        return None
    found = []
    for para in re.split(r"\n\s*\n|\n(?=#)", open(p).read()):
        text = " ".join(para.split())
        sents = re.split(r"(?<=[.;])\s+(?=[A-Z0-9-])", text)
        total = [x for x in sents if re.search(r"\d\s*(um2|µm²) in all", x)]
        if total and re.search(r"\barea\b", text, re.I):
            found.append((0, total[0]))
            continue
        for sent in sents:
            if re.search(r"(sum of W x L|W × L|\bArea\W{0,3}:|\bArea estimate\b).{0,60}?\d\s*(um2|µm²)", sent, re.I):
                found.append((1, sent))
                break
    if not found:
        return None
    # a whole-cell total ("... um2 in all") before a first device sum
    return shorten(sorted(found, key=lambda x: x[0])[0][1].replace("**", "").strip().lstrip("-* ").strip(), 150)


def area_section(run):
    with open(ROOT / "signoff" / "friar_clock.toml", "rb") as f:
        conf = tomllib.load(f)
    cells = conf["library"]["cells"]
    lay = sorted(f.name for f in (ROOT / "layout").glob("*") if f.is_file()) if (ROOT / "layout").is_dir() else []
    drawn = {Path(f).stem for f in lay}
    out = ["| cell | drawn | its note says (doc/blocks/CELL.md) | device area from the schematic: MOS + resistors + MIM (estimate) |",
           "|---|---|---|---|"]
    tot_cp = tot_rest = 0.0
    nl_missing, used = [], set()
    for c in cells:
        # the run's own copy of the cell's netlist, else the project's build/netlists
        nl = run / "netlists" / ("%s.schematic.spice" % c)
        if not nl.is_file():
            nl = ROOT / "build" / "netlists" / ("%s.spice" % c)
        if nl.is_file():
            used.add("the run's `netlists/`" if nl.parent == run / "netlists" else "`build/netlists/`")
            mos, res, mim = device_area(nl)
            s = mos + res + mim
            est = "%.0f µm² (%.0f + %.0f + %.0f)" % (s, mos, res, mim)
            if c == "cp_mim":
                tot_cp += s
            else:
                tot_rest += s
        else:
            est = "no netlist in build/netlists (run `make netlists`)"
            nl_missing.append(c)
        note = note_area(c)
        out.append("| %s | %s | %s | %s |" % (c, "source in layout/" if c in drawn else "none yet",
                                             (note + " (estimate)") if note else "no area figure", est))
    # the logic: the run's own flow bench, else the flow's note, else the synthesis estimate
    extra = sorted(f.stem for f in (ROOT / "xschem").glob("*.sch") if f.stem not in cells)
    drawn_rows = []
    for c in extra:
        nl = ROOT / "build" / "netlists" / ("%s.spice" % c)
        est = "no netlist in build/netlists"
        if nl.is_file():
            mos, res, mim = device_area(nl)
            est = "%.0f µm² (%.0f + %.0f + %.0f)" % (mos + res + mim, mos, res, mim)
        note = note_area(c)
        m = re.search(r"cell is ([\d,]+) (?:um2|µm²) \(([\d.]+) x ([\d.]+) um\)", note or "")
        if c in drawn and m:
            drawn_rows.append("| %s, drawn (`layout/`; its note, doc/blocks/%s.md) | %s µm² (%s × %s µm) | — |"
                              % (c, c, m.group(1), m.group(2), m.group(3)))
        out.append("| %s (not among the sign-off configuration's cells; not in the sums below) | %s | %s | %s |"
                   % (c, "source in layout/" if c in drawn else "none yet",
                      (note + (" (drawn)" if c in drawn and m else " (estimate)")) if note else "no area figure", est))
    logic = None
    for log in sorted((run / "spec" / "flow").glob("*/command.log")) if (run / "spec" / "flow").is_dir() else []:
        t = open(log, errors="replace").read()
        f = {k: float(v) for k, v in re.findall(r"^(area_um2|die_width_um|die_height_um)\s*=\s*([-+0-9.eE]+)", t, re.M)}
        if "area_um2" in f:
            die = (" on a die of %.2f × %.2f µm" % (f["die_width_um"], f["die_height_um"])
                   if "die_width_um" in f and "die_height_um" in f else "")
            logic = "%.0f µm² of placed standard cells%s: the flow bench of this run (`%s`), placed and routed" % (
                f["area_um2"], die, log.relative_to(run))
    fp = ROOT / "doc" / "blocks" / "flow.md"
    if logic is None and fp.is_file():
        m = re.search(r"Placed standard cells.*?\*\*([\d,]+) µm²\*\*, ([\d,]+) cells, on a die of ([\d.]+) × ([\d.]+) µm",
                      open(fp).read(), re.S)
        if m:
            logic = ("%s µm² of placed standard cells (%s cells) on a die of %s × %s µm: the OpenROAD flow, placed "
                     "and routed (doc/blocks/flow.md; not from this run)" % m.groups())
    lp = ROOT / "doc" / "blocks" / "logic.md"
    if logic is None and lp.is_file():
        m = re.search(r"about ([\d,]+) µm², (\d+) flops", open(lp).read())
        if m:
            logic = ("about %s µm², %s flops: yosys on sky130_fd_sc_hd, no placement (doc/blocks/logic.md), an "
                     "estimate" % m.groups())
    out += ["", "| part | area | target (the architecture's, not a row) |", "|---|---|---|"]
    if nl_missing:
        out.append("| Cp (cp_mim) and the rest of the analog | not summed: netlists missing for %s | 1,000 and 1,500 µm² |"
                   % ", ".join(nl_missing))
    else:
        out.append("| Cp (cp_mim) | %.0f µm² of MIM plate | 1,000 µm² |" % tot_cp)
        out.append("| the rest of the analog (the other cells above) | %.0f µm² of device area | 1,500 µm² |" % tot_rest)
    out.append("| logic (friar_ctrl) | %s | ≤ 5,000 µm² |" % (logic or "no figure in this run or doc/blocks/"))
    out += drawn_rows
    out += ["", "The sign-off configuration's cells are schematics, so their areas here are estimates: the device areas are the sums of "
            "W × L (MOS, resistor bodies) and of the MIM plates in the schematic netlists (%s), with no spacing, "
            % " and ".join(sorted(used)) +
            "wells, guard rings or wiring; the laid-out cells will be larger. The sensing circuit's Cx and "
            "the ring's band capacitors are MIM plates and may sit above devices. `layout/` holds %s; a drawn "
            "cell's area above is its note's figure, from its own sign-off configuration." % (
                ", ".join("`%s`" % f for f in lay) if lay else "nothing")]
    return out


def power_section(run, vals, why):
    out = []
    pv = {c: vals.get(("power", c)) for c in CORNERS}
    if pv["tt_27C_1v80"]:
        out.append("- Row power (run B, tt, 1.0 GHz, buffer into 0.5 pF): %s mW (limit 20 mW)."
                   % fmt(max(v for v, _ in pv["tt_27C_1v80"])))
    else:
        r = why.get("friar_clock:spec:power")
        out.append("- Row power (run B at tt, 1.0 GHz, buffer into its 0.5 pF load; limit 20 mW): not measured "
                   "(%s: %s)" % (PENDING_NAME, shorten(r) if r else "no reason recorded"))
    log = run / "spec" / "lock" / "tt_27C_1v80" / "run.log"
    if log.is_file():
        m = re.findall(r"^power_mw\s*=\s*([-+0-9.eE]+)", open(log, errors="replace").read(), re.M)
        if m:
            out.append("- The lock bench (whole transistor loop alone at tt, 1.0 GHz, locked, buffer into 0.5 pF) "
                       "printed power_mw = %s in the same run (`%s`); no row judges it." % (fmt(float(m[-1])), log.relative_to(run)))
    else:
        out.append("- The lock bench's log is not in this run (`spec/lock/tt_27C_1v80/run.log`).")
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--from", dest="run", default=str(ROOT / "build" / "signoff" / "friar_clock"))
    ap.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    ap.add_argument("--name", default=None)
    ap.add_argument("--pending", default=None, help="the open items' file (default signoff/pending)")
    ap.add_argument("--pending-name", default=None, help="the words that name that file in the datasheet")
    a = ap.parse_args(argv)
    global PENDING, PENDING_NAME
    if a.pending:
        PENDING = Path(a.pending).resolve()
        PENDING_NAME = a.pending_name or a.pending
    elif a.pending_name:
        PENDING_NAME = a.pending_name
    run = Path(a.run).resolve()
    try:
        table = read_table(run / "spec" / "table.md")
        vals = read_values(run / "spec" / "values.csv")
        why = pending()
        rows = spec_rows()
        spec_lines, notes = spec_section(rows, table, vals, why)
        ports = ports_section()
        regs = registers_section()
        area = area_section(run)
        power = power_section(run, vals, why)
    except (DataError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        print("datasheet: FAILED: %s" % e, file=sys.stderr)
        return 1
    when = datetime.datetime.utcfromtimestamp((run / "spec" / "values.csv").stat().st_mtime)
    name = a.name or "the sign-off run in `%s` (its table of %s UTC)" % (
        os.path.relpath(run, ROOT) if str(run).startswith(str(ROOT)) else run, when.strftime("%Y-%m-%d %H:%M"))
    open_items = ["| key | why it is open (shortened; %s has it in full) |" % PENDING_NAME, "|---|---|"]
    open_items += ["| %s | %s |" % (k, shorten(v, 220).replace("|", "/")) for k, v in why.items()]

    L = ["# friar-clock datasheet", "",
         ("Generated by `tools/datasheet.py` (`make datasheet`) from %s, `signoff/friar_clock.limits.toml`, "
          "%s, `rtl/regs.sv`, `rtl/friar_ctrl.sv`, `spice/pll_core.spice`, `doc/blocks/` and the schematic "
          "netlists (the run's copy, else `build/netlists/`); do not edit by hand." % (name, PENDING_NAME)), "",
         "## The IP", "",
         "friar-clock is an integer-N clock generator for a system-on-chip in SKY130: a 31.25 MHz reference in, "
         "750, 875 or 1000 MHz out (N = 24, 28, 32), on 1.8 V ± 5 % from −40 to 125 °C, except with slow devices "
         "and high resistors and capacitors at −40 °C and 1.71 V, where the trim runs out at N = 28 and 32 and the "
         "real-number loop at N = 28 did not lock (open item crossing_ss_m40_lock). Its loop filter is one "
         "2 pF MIM capacitor with no resistor; a signal sensing circuit (an inner switched-capacitor loop clocked "
         "by the oscillator divided by four) damps the loop. A tri-state PFD, a cascoded pump, a three-stage "
         "starved ring with a 4-bit band, TSPC and static dividers, a beta-multiplier bias, a bang-bang flop and "
         "two comparators on the control voltage make the analog core; the SystemVerilog logic starts the loop, "
         "searches the band, detects lock and its loss, trims the sensing current from the bang-bang flop, "
         "watches the reference@DUTY@ and the frequency, and reports its health over APB. The loop's analog cells "
         "are schematics: every figure below is from schematic netlists or from models (the drawn pump-and-sensing "
         "cell, `layout/cp_ssc.tcl`, is judged on its extraction by its own configuration, `signoff/cp_ssc.toml`)."
         .replace("@DUTY@", ", the output's duty cycle (rtl/dcmon.sv)" if (ROOT / "rtl" / "dcmon.sv").is_file() else ""), "",
         "## Ports", ""] + ports + ["", POWER_UP, "", "## Registers (APB, byte addresses)", "", "From `rtl/regs.sv`.", ""] + regs + [
         "", "## The specification's rows", "",
         "Each figure is the worst value the row's bench printed at that corner in the run (lo..hi where the row "
         "has a range); a blank cell is a corner where the row is not judged; \"not measured\" is a corner where "
         "it is judged and the run has no figure (reasons below). Only signoff's verdict signs off. Corners: "
         "tt = tt_27C_1v80, ss = ss_125C_1v71, ff = ff_m40C_1v89, ffh = ff_125C_1v71.", ""] + spec_lines + [""]
    if notes:
        L += ["Rows not measured, with their reasons from %s (shortened):" % PENDING_NAME, ""] + notes + [""]
    L += ["## Health self-test", "",
          "`tools/selftest.py` (`make selftest`) reads the health registers over APB (band, lock, trim and its "
          "margin, vc window, frequency monitor, phase-error monitor, reference watchdog, self-test word) on the "
          "RTL around the real-number models at each corner and ratio, beside the transistor figures of the same "
          "checks; its report is `doc/selftest.md`.", ""]
    L += ["## Area", ""] + area + ["", "## Power", ""] + power + [
          "", "## Open items", "", "Every key of " + PENDING_NAME + ": rows (friar_clock:spec:ROW) not met yet, parts "
          "of the specification not built, and budget misses.", ""] + open_items + [""]
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    print("datasheet: %d rows, %d not measured somewhere, %d open items; written to %s"
          % (len(rows), len(notes), len(why), out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

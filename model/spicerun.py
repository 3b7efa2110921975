"""Running the project's ngspice decks from Python, under signoff or on their own.

A block bench (benches/blocks/*_tb.sp) includes its kit header and netlists as
    .include build/kit/tt_27C_1v80.spice
    .include build/netlists/CELL.spice
so that it runs alone at tt. Under a signoff command bench, $SIGNOFF_HEADER (models, .temp and the
vdd parameter of the corner) and $SIGNOFF_NETLIST (the cells of the bench) take their place; outside
signoff, SIGNOFF_CORNER (default tt_27C_1v80) picks build/kit/CORNER.spice.

run_deck() copies a deck into a run folder with those includes and any .param overrides swapped in,
runs ngspice -b there (one thread), and returns the figures it printed as "name = number". A deck
that ngspice cannot run, or that prints no figure at all, raises SpiceError: a simulation that fails
is never read as a zero.
"""
import hashlib
import os
import random
import re
import shutil
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SpiceError(RuntimeError):
    pass


# ngspice lowercases a deck's .model lines, strings too: a d_cosim sim_args path with a capital
# letter (signoff's run folders are named after corners such as tt_27C_1v80) names a file that is
# not there, and the co-simulator then runs with no ports.
COSIM_FAILED = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator", re.I)


def cosim_path(path):
    """A path to the compiled co-simulation file that survives ngspice's lowercasing: the file
    itself where its path has no capital letter, else a copy under /tmp/friar_cosim/."""
    path = os.path.abspath(path)
    if path == path.lower():
        return path
    d = "/tmp/friar_cosim"
    os.makedirs(d, exist_ok=True)
    dst = os.path.join(d, hashlib.sha1(path.encode()).hexdigest()[:16] + "_"
                       + os.path.basename(path).lower())
    shutil.copyfile(path, dst)
    return dst


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80")


def header():
    """The corner's model header: signoff's, else the project's build/kit copy."""
    h = os.environ.get("SIGNOFF_HEADER")
    if h:
        return h
    return os.path.join(ROOT, "build", "kit", corner() + ".spice")


def netlists(cells):
    """The netlist include(s): signoff's one file, else build/netlists/CELL.spice per cell."""
    n = os.environ.get("SIGNOFF_NETLIST")
    if n:
        return [n]
    return [os.path.join(ROOT, "build", "netlists", c + ".spice") for c in cells]


def vdd():
    v = os.environ.get("SIGNOFF_VDD")
    if v:
        return float(v)
    for line in open(header()):
        m = re.match(r"\.param\s+vdd\s*=\s*([0-9.]+)", line.strip(), re.I)
        if m:
            return float(m.group(1))
    raise SpiceError("no vdd in " + header())


def prepare(text, params=None, extra_includes=()):
    """The deck's text with the kit and netlist includes of this corner, and .param overrides."""
    out, cells, done = [], [], False
    for line in text.splitlines():
        s = line.strip()
        m = re.match(r"\.include\s+(\S*build/kit/\S+\.spice)", s, re.I)
        n = re.match(r"\.include\s+(\S*build/netlists/(\w+)\.spice)", s, re.I)
        if m:
            out.append(".include " + header())
            continue
        if n:
            cells.append(n.group(2))
            if not done:
                out.append("@@NETLISTS@@")
                done = True
            continue
        out.append(line)
    text = "\n".join(out)
    text = text.replace("@@NETLISTS@@", "\n".join(".include " + f for f in netlists(cells)))
    if extra_includes:
        first, rest = text.split("\n", 1)
        text = first + "\n" + "\n".join(".include " + f for f in extra_includes) + "\n" + rest
    for k, v in (params or {}).items():
        pat = re.compile(r"^(\.param\b.*?\b%s\s*=\s*)(\{[^}]*\}|\S+)" % re.escape(k), re.I | re.M)
        if not pat.search(text):
            raise SpiceError("no .param %s in the deck" % k)
        text = pat.sub(lambda mm: mm.group(1) + str(v), text, count=1)
    return text


# A run off a bench's longest path (nice > 0, or a bench process that lowered its own priority)
# starts only while fewer ngspice processes than the machine has cores are running, so that the
# runs on the longest path keep a core: one point of fit_ssc_tb took 30.3 s of CPU alone, 32.7 s
# with eight at once and 36.6 s with sixteen (idle machine, 8 cores). A process waits at most
# WAIT_MAX_S in all, then starts its runs regardless, so that a bench cannot be held past its
# time-out by the others.
WAIT_MAX_S = 600
_waited = [0.0]


def _ngspice_running():
    n = 0
    for pid in os.listdir("/proc"):
        if pid.isdigit():
            try:
                with open("/proc/%s/comm" % pid) as f:
                    n += f.read().strip() == "ngspice"
            except OSError:
                pass
    return n


def _wait_for_core(nice):
    if nice <= 0 and os.getpriority(os.PRIO_PROCESS, 0) <= 0:
        return
    limit = int(os.environ.get("FRIAR_SPICE_MAX", os.cpu_count() or 8))
    while _waited[0] < WAIT_MAX_S and _ngspice_running() >= limit:
        dt = random.uniform(3.0, 8.0)
        time.sleep(dt)
        _waited[0] += dt


def run_deck(deck, rundir, params=None, name=None, timeout=3600, extra_includes=(), need=(), nice=0):
    """Run one deck (a path, or its text) in rundir; returns {figure: float}. nice > 0 lowers the
    ngspice process's scheduling priority (a run off a bench's longest path yields the core to it)
    and holds its start while the machine is full (_wait_for_core)."""
    text = open(os.path.join(ROOT, deck)).read() if "\n" not in deck else deck
    name = name or (os.path.splitext(os.path.basename(deck))[0] if "\n" not in deck else "deck")
    os.makedirs(rundir, exist_ok=True)
    path = os.path.join(rundir, name + ".sp")
    with open(path, "w") as f:
        f.write(prepare(text, params, extra_includes))
    log = os.path.join(rundir, name + ".out")
    _wait_for_core(nice)
    with open(log, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", path], cwd=ROOT, stdout=lf, stderr=subprocess.STDOUT,
                            timeout=timeout,
                            preexec_fn=(lambda: os.nice(nice)) if nice > 0 else None).returncode
    figs = {}
    errors = []
    for line in open(log, errors="replace"):
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
        elif COSIM_FAILED.search(line):
            errors.insert(0, line.strip())
            rc = rc or 1
        elif re.search(r"\berror\b", line, re.I) and "gmin" not in line.lower():
            errors.append(line.strip())
    if rc != 0 or not figs:
        raise SpiceError("%s: ngspice exited %d with %d figures (%s); see %s"
                         % (name, rc, len(figs), "; ".join(errors[:3]), log))
    missing = [k for k in need if k not in figs]
    if missing:
        raise SpiceError("%s: no figure %s; see %s" % (name, ", ".join(missing), log))
    return figs

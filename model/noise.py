# ---- noise.py  jitter budget from device noise and ISF -------------------------------------------
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import loop  # noqa: E402
import spicerun  # noqa: E402

ROOT        = spicerun.ROOT
FREF        = 31.25e6
KT_K        = 1.380649e-23
RING_NODES  = ("n0", "n1", "n2")
BIAS_NODES  = ("vn", "vp")                     # set the stage currents
NKICK       = 16                               # kick positions per ring node
SLOT        = 3                                # periods per kick
QKICK       = 2e-15                            # C
WKICK       = 20e-12                           # s
ISTEP       = 0.5e-6                           # A into a bias node
STEP_SETTLE, STEP_MEAS = 20, 10                # periods
T_ON        = {"tt": 386e-12, "ss": 496e-12, "ff": 301e-12}   # PFD reset pulse
CX, CP      = 54e-15, 2.0e-12
TEMP        = {"tt": 27.0, "ss": 125.0, "ff": -40.0}
L_XTAL      = -150.0                           # reference floor, dBc/Hz
F_LO, F_HI  = 10e3, 15e6                       # jitter band
FGRID       = 10 ** (3 + np.arange(21) / 4.0)  # .noise dec 4 1k 100meg
R_LIMITS    = (10.0, 1e9)                      # plausible body resistance, ohm

# ring devices by where their noise enters: held ring nodes (True) or vn and vp
RING_GROUPS = (
    ("ring inverters",            r"xm[pn]t?\d+",                                      True),
    ("ring starvers",             r"xm[pn]s\d+",                                       True),
    ("ring band switches",        r"xmsw\d+|xmb[pn]\d+",                               True),
    ("ring enable and ck buffer", r"xmen|xmoff\d*|xmbuf[pn]",                          True),
    ("ring bias and V-to-I",      r"xmvi|xrvi|xmve|xmpd|xmpm|xmnd|xmpu|xmnu|xmen[pn]", False),
)

# xhigh_po's body depends on its own voltage, so ngspice makes it a B source, which .noise leaves
# silent: its 4kT/R is added by hand. A type not listed here stops the budget until it is tested.
KIT_RES = {
    "sky130_fd_pr__res_high_po_0p35":  "counted",
    "sky130_fd_pr__res_high_po_0p69":  "counted",
    "sky130_fd_pr__res_xhigh_po_0p35": "silent body",
}


class NoiseError(RuntimeError):
    pass


def _corner_key():
    c = spicerun.corner()
    if os.environ.get("SIGNOFF_HEADER"):
        c = os.environ.get("SIGNOFF_CORNER", c)
    return c[:2]


def _deck(name):
    return open(os.path.join(ROOT, "benches", "blocks", name)).read()


def _replace_block(text, tag, new):
    pat = re.compile(r"(\* @%s-begin[^\n]*\n).*?(\* @%s-end)" % (tag, tag), re.S)
    if not pat.search(text):
        raise NoiseError("no @%s block in the deck" % tag)
    return pat.sub(lambda m: m.group(1) + new.rstrip("\n") + "\n" + m.group(2), text, count=1)


def _band_params(b):
    return {"c0": b & 1, "c1": (b >> 1) & 1, "c2": (b >> 2) & 1, "c3": (b >> 3) & 1}


def _ring_subckt():
    files = spicerun.netlists(["ring"])
    for f in files:
        txt = open(f).read()
        m = re.search(r"^\.subckt\s+ring\s.*?^\.ends", txt, re.S | re.M | re.I)
        if m:
            return m.group(0)
    raise NoiseError("no .subckt ring in %s" % ", ".join(files))


def _check_nodes():
    sub = _ring_subckt().lower()
    for n in RING_NODES + BIAS_NODES:
        if not re.search(r"\s%s\s" % re.escape(n), sub):
            raise NoiseError("ring netlist has no node %s (model/noise.py RING_NODES/BIAS_NODES)" % n)


# -- kit resistors ---------------------------------------------------------------------------------
def kit_resistors(cells, files=None):
    """{cell: [(instance, type)]} of every kit resistor, in lower case."""
    text = ""
    for path in files or spicerun.netlists(cells):
        with open(path) as f:
            text += f.read() + "\n"
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.S | re.M | re.I):
        cell = m.group(1).lower()
        if cell not in cells:
            continue
        rows = []
        for line in m.group(0).splitlines()[1:]:
            tok = line.lower().split()
            if not tok or not tok[0].startswith("x"):
                continue
            named = [k for k, w in enumerate(tok) if "=" in w]
            model = tok[named[0] - 1] if named else tok[-1]
            if not model.startswith("sky130_fd_pr__"):
                raise NoiseError("%s: %s is an own subcircuit (%s); its resistors are not searched"
                                 % (cell, tok[0], model))
            if not model.startswith("sky130_fd_pr__res_"):
                continue
            if model not in KIT_RES:
                raise NoiseError("%s: %s is a %s, whose .noise has not been tested (KIT_RES)"
                                 % (cell, tok[0], model))
            mult = [w for w in tok if re.match(r"(m|mult)=", w)]
            if any(w.split("=")[1] not in ("1", "1.0") for w in mult):
                raise NoiseError("%s: %s has %s; only single resistors are handled"
                                 % (cell, tok[0], " ".join(mult)))
            rows.append((tok[0], model))
        found[cell] = rows
    missing = [c for c in cells if c not in found]
    if missing:
        raise NoiseError("no .subckt %s in %s"
                         % (", ".join(missing), ", ".join(files or spicerun.netlists(cells))))
    return found


def silent_body_noise(paths, start=0):
    """(elements, control lines, {rktK: path}) for silent bodies such as xssc.xrnin."""
    # A plain resistor rktK shorted by vktK carries only its noise current, which fktK copies across
    # the body, so the kit's small-signal stays as it is. rktK is set to the body's V/I after an op,
    # and both values are printed because a failed let or alter leaves no other trace.
    elements, control, alias = [], [], {}
    for k, path in enumerate(paths, start):
        name = "rkt%d" % k
        body = "%s.x0" % path
        elements += ["vkt%d kt%d 0 0" % (k, k),
                     "%s kt%d 0 1" % (name, k),
                     "fkt%d %s.t1 %s.t2 vkt%d 1" % (k, body, body, k)]
        control += ["let %s_v = (v(%s.t1) - v(%s.t2)) / @b.%s.brbody[i]" % (name, body, body, body),
                    "alter %s = $&%s_v" % (name, name),
                    "let %s_s = @%s[resistance]" % (name, name),
                    'echo "%s_ohm = $&%s_v"' % (name, name),
                    'echo "%s_set_ohm = $&%s_s"' % (name, name)]
        alias[name] = path
    return elements, control, alias


def check_bodies(figs, alias, deck):
    """{path: ohm} of the bodies a deck printed."""
    out = {}
    for name, path in alias.items():
        r, s = figs.get(name + "_ohm"), figs.get(name + "_set_ohm")
        if r is None or s is None:
            raise NoiseError("%s printed no %s_ohm or %s_set_ohm (%s)" % (deck, name, name, path))
        if not (R_LIMITS[0] < r < R_LIMITS[1]) or abs(s / r - 1) > 1e-4:
            raise NoiseError("%s: body of %s at %.4g ohm, set to %.4g ohm" % (deck, path, r, s))
        out[path] = r
    return out


# -- readers ---------------------------------------------------------------------------------------
def read_wrdata(path):
    """wrdata pairs of columns: time and the values."""
    if not os.path.exists(path):
        raise NoiseError("missing " + path)
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 100:
        raise NoiseError("too short: " + path)
    return a[:, 0], a[:, 1::2]


def read_raw_ascii(path):
    """{name: array} of an ascii raw file of one real plot."""
    if not os.path.exists(path):
        raise NoiseError("missing " + path)
    with open(path, errors="replace") as f:
        lines = f.read().split("\n")
    names, vals, npts, nvar = [], None, 0, 0
    try:
        for i, s in enumerate(lines):
            if s.startswith("No. Variables:"):
                nvar = int(s.split(":")[1])
            elif s.startswith("No. Points:"):
                npts = int(s.split(":")[1])
            elif s.startswith("Variables:"):
                names = [lines[i + 1 + k].split()[1] for k in range(nvar)]
            elif s.startswith("Values:"):
                nums = " ".join(lines[i + 1:]).split()[:npts * (nvar + 1)]
                # index, then nvar values
                vals = np.array(nums, float).reshape(npts, nvar + 1)[:, 1:]
                break
    except (ValueError, IndexError):
        vals = None
    if vals is None or npts == 0 or len(names) != nvar or not np.all(np.isfinite(vals)):
        raise NoiseError("unreadable raw file " + path)
    return {n: vals[:, k] for k, n in enumerate(names)}


_COMP = re.compile(r"[._](id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal)$")


def device_densities(raw, alias=None):
    """(total, 1/f) squared densities per device instance; alias names rktK's instance."""
    alias = alias or {}
    tot, flk = {}, {}
    for name, v in raw.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        s = name[len("onoise") + 1:]
        is_f = False
        if s.endswith(".1overf") or s.endswith("_1overf"):
            s = s[:-7]
            is_f = True
        elif _COMP.search(s):
            continue
        if s in alias:
            d = flk if is_f else tot
            d[alias[s]] = d.get(alias[s], 0.0) + np.asarray(v) ** 2
            continue
        toks = s.split(".")
        if len(toks) < 2:
            continue
        path = toks[1:]          # drop the element letter (m, r, c)
        key = ".".join(path[:2]) if path[0].startswith("x") and len(path) > 1 else path[0]
        d = flk if is_f else tot
        d[key] = d.get(key, 0.0) + np.asarray(v) ** 2
    lost = [a for a in alias.values() if a not in tot]
    if lost:
        raise NoiseError("no noise of the added body source for %s" % ", ".join(lost))
    return tot, flk


# -- crossings -------------------------------------------------------------------------------------
def rises(t, v, th):
    i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# -- ring at f0 ------------------------------------------------------------------------------------
def find_f0(rundir, f0):
    text = _deck("ring_1g_tb.sp")
    pts = "compose bands values " + " ".join(str(b) for b in range(6, 16)) + "\n" + \
          "compose vcs values " + " ".join(["0.85"] * 10) + "\n"
    figs = spicerun.run_deck(_replace_block(text, "points", pts), rundir, name="ring_1g_a",
                             need=["f_p%02d" % k for k in range(10)])
    f085 = {6 + k: figs["f_p%02d" % k] * 1e6 for k in range(10)}
    lo = [b for b in f085 if f085[b] <= f0]
    hi = [b for b in f085 if f085[b] >= f0]
    if not lo or not hi:
        raise NoiseError("f0 %.0f MHz not between two bands at 0.85 V: %s" % (f0 / 1e6, f085))
    # nearest band, then its neighbour
    order = sorted(f085, key=lambda b: abs(f085[b] - f0))[:2]
    tried = []
    for band in order:
        est = min(max(0.85 + (f0 - f085[band]) / (0.3 * f0), 0.5), 1.2)
        vcs = [est - 0.06, est - 0.02, est + 0.02, est + 0.06]
        pts = "compose bands values " + " ".join([str(band)] * 4) + "\n" + \
              "compose vcs values " + " ".join("%.4f" % v for v in vcs) + "\n"
        # Read rises 42..50 of a 62 ns run, because the ring's frequency settles over about 50 ns
        # (1.5-2 % at ss) and the noise runs see it settled.
        late = text.replace("tran 10p 32n 0 10p", "tran 10p 62n 0 10p")
        late = late.replace("rise=8\n", "rise=42\n").replace("rise=14\n", "rise=50\n")
        late = late.replace("6e-6/(tb - ta)", "8e-6/(tb - ta)")
        if late.count("rise=42") != 1 or "62n" not in late or "8e-6/(tb" not in late:
            raise NoiseError("ring_1g_tb.sp changed: cannot set its late window")
        figs = spicerun.run_deck(_replace_block(late, "points", pts), rundir,
                                 name="ring_1g_b%d" % band, need=["f_p%02d" % k for k in range(4)])
        fs = np.array([figs["f_p%02d" % k] * 1e6 for k in range(4)])
        tried.append((band, list(fs), vcs))
        c = np.polyfit(vcs, fs, 2)
        roots = [r.real for r in np.roots(c - np.array([0, 0, f0])) if abs(r.imag) < 1e-9]
        roots = [r for r in roots if 0.45 <= r <= 1.25 and min(vcs) - 0.1 <= r <= max(vcs) + 0.1]
        if roots:
            vc = min(roots, key=lambda r: abs(r - est))
            break
    else:
        raise NoiseError("no vc for f0 in bands %s: %s" % (order, tried))
    kv = np.polyval(np.polyder(c), vc)
    return {"band": band, "vc": vc, "kvf": kv / f0, "f085": f085}


# -- ring ISF --------------------------------------------------------------------------------------
def isf(rundir, band, vc, f0):
    T = 1.0 / f0
    t_start = 35e-9
    kicks = []                                 # (time, node index)
    for j in range(len(RING_NODES)):
        for k in range(NKICK):
            s = j * NKICK + k
            # Golden-ratio positions cover the cycle evenly while the frequency still drifts by a
            # percent. The true position is read back from ck.
            kicks.append((t_start + s * SLOT * T + ((s + 1) * 0.6180339887 % 1.0) * T, j))
    t_kend = t_start + len(kicks) * SLOT * T
    steps = []
    for j in range(len(BIAS_NODES)):
        ton = t_kend + 2 * T + j * (STEP_SETTLE + STEP_MEAS + 3) * T
        steps.append((ton, ton + (STEP_SETTLE + STEP_MEAS) * T, j))
    tstop = steps[-1][1] + 3 * T
    lines = ["* kick and step shapes as voltages (1 V = 1 A), into the nodes through B sources"
             " scaled by qs: the reference run keeps the same breakpoints"]
    amp = 2 * QKICK / WKICK
    for j, n in enumerate(RING_NODES):
        pw = ["0 0"]
        for t, jj in kicks:
            if jj == j:
                pw.append("%.5e 0 %.5e %.5e %.5e 0" % (t, t + WKICK / 2, amp, t + WKICK))
        lines.append("vk%s k%s 0 pwl(%s)" % (n, n, " ".join(pw)))
        lines.append("rk%s k%s 0 1g" % (n, n))
        lines.append("bk%s 0 x1.%s i = {qs}*v(k%s)" % (n, n, n))
    for ton, toff, j in steps:
        n = BIAS_NODES[j]
        lines.append("vs%s s%s 0 pwl(0 0 %.5e 0 %.5e %.5e %.5e %.5e %.5e 0)"
                     % (n, n, ton, ton + 100e-12, ISTEP, toff, ISTEP, toff + 100e-12))
        lines.append("rs%s s%s 0 1g" % (n, n))
        lines.append("bs%s 0 x1.%s i = {qs}*v(s%s)" % (n, n, n))
    text = _deck("ring_isf_tb.sp")
    text = _replace_block(text, "kicks", "\n".join(lines))
    text = _replace_block(text, "tran", "let tstop = %.5e" % tstop)
    vecs = "v(ck) " + " ".join("v(x1.%s)" % n for n in RING_NODES + BIAS_NODES)
    ref = os.path.join(os.path.abspath(rundir), "isf_ref.txt")
    kck = os.path.join(os.path.abspath(rundir), "isf_kick.txt")
    for p in (ref, kck):
        if os.path.exists(p):
            os.remove(p)
    params = dict(_band_params(band), vcv="%.5f" % vc)

    def one(qs, path, name):
        return spicerun.run_deck(_replace_block(text, "save", "wrdata %s %s" % (path, vecs)), rundir,
                                 params=dict(params, qs=qs), name=name, need=["isf_f_mhz"])

    # reference and kicked runs side by side
    with ThreadPoolExecutor(max_workers=2) as ex:
        runs = [ex.submit(one, 0, ref, "ring_isf_ref"), ex.submit(one, 1, kck, "ring_isf_kick")]
        for fu in runs:
            fu.result()
    tr, vr = read_wrdata(ref)
    tk, vk = read_wrdata(kck)
    vh = 0.5 * (vr[:, 0].max() + vr[:, 0].min())
    cr, ck = rises(tr, vr[:, 0], vh), rises(tk, vk[:, 0], vh)
    nmin = min(len(cr), len(ck))
    cr, ck = cr[:nmin], ck[:nmin]
    d = ck - cr
    Tm = np.median(np.diff(cr[(cr > t_start - 6 * T) & (cr < t_start)]))
    h = [[] for _ in RING_NODES]
    tau = [[] for _ in RING_NODES]
    tkick = [t for t, _ in kicks] + [t_kend]
    for s, (t, j) in enumerate(kicks):
        ib = np.nonzero(cr < t)[0]
        ia = np.nonzero(cr < tkick[s + 1] - 0.05 * T)[0]
        if len(ib) == 0 or len(ia) == 0 or ia[-1] - ib[-1] < 2:
            raise NoiseError("kick %d: too few crossings after it" % s)
        dt = d[ia[-1]] - d[ib[-1]]
        h[j].append(-2 * math.pi * dt / Tm / QKICK)
        tau[j].append(((t + WKICK / 2 - cr[ib[-1]]) / Tm) % 1.0)
    # frequency sensitivity of each bias node
    dv = np.zeros((len(steps), len(BIAS_NODES)))
    df = np.zeros(len(steps))
    for r, (ton, toff, j) in enumerate(steps):
        a, b = ton + STEP_SETTLE * T, toff
        wr = cr[(cr > a) & (cr < b)]
        wk = ck[(ck > a) & (ck < b)]
        if len(wr) < 5 or len(wk) < 5:
            raise NoiseError("bias step %s: too few crossings" % BIAS_NODES[j])
        fr = (len(wr) - 1) / (wr[-1] - wr[0])
        fk = (len(wk) - 1) / (wk[-1] - wk[0])
        df[r] = fk - fr
        mr = (tr > a) & (tr < b)
        mk = (tk > a) & (tk < b)
        for i in range(len(BIAS_NODES)):
            dv[r, i] = vk[mk, 1 + len(RING_NODES) + i].mean() - vr[mr, 1 + len(RING_NODES) + i].mean()
    kfv = np.linalg.solve(dv, df)        # Hz/V per bias node
    # bias points of the cycle before the first kick
    i0 = np.nonzero(cr < t_start - T)[0][-1]
    tg = cr[i0] + (np.arange(NKICK) / NKICK) * Tm
    pts = np.array([[np.interp(x, tr, vr[:, 1 + j]) for j in range(len(RING_NODES))] for x in tg])
    grid = np.arange(NKICK) / NKICK
    hg = []
    for j in range(len(RING_NODES)):
        o = np.argsort(tau[j])
        hg.append(np.interp(grid, np.array(tau[j])[o], np.array(h[j])[o], period=1.0))
    return {"T": Tm, "h": np.array(hg), "tau": tau, "h_raw": h, "kfv": kfv, "points": pts,
            "dv": dv, "df": df, "f_ref": 1.0 / Tm}


# -- ring .noise at bias points --------------------------------------------------------------------
def ring_noise(rundir, band, vc, isfr):
    rd = os.path.abspath(rundir)
    kit = kit_resistors(["ring"])["ring"]
    bodies, body_ctl, alias = silent_body_noise(["x1." + i for i, m in kit
                                                 if KIT_RES[m] == "silent body"])
    holds = list(bodies)
    for j, n in enumerate(RING_NODES):
        holds.append("vh%d x1.%s 0 %.4f" % (j, n, isfr["points"][0][j]))
        holds.append("ho%d o%d 0 vh%d 1" % (j, j, j))
    holds.append("bfm fm 0 v = " + " + ".join("(%.6e)*v(x1.%s)" % (k, n)
                                             for k, n in zip(isfr["kfv"], BIAS_NODES)))
    # body values at the first point's op
    ctl = ["op"] + body_ctl + ["destroy all"]
    outs = ["o%d" % j for j in range(len(RING_NODES))] + ["fm"]
    files = {}
    for g, p in enumerate(isfr["points"]):
        for j in range(len(RING_NODES)):
            ctl.append("alter vh%d dc = %.5f" % (j, p[j]))
        for o in outs:
            f = os.path.join(rd, "rn_p%02d_%s.raw" % (g, o))
            if os.path.exists(f):
                os.remove(f)
            files[(g, o)] = f
            ctl += ["noise v(%s) vin dec 4 1k 100meg 1" % o, "setplot noise1", "write " + f,
                    "destroy all"]
    text = _deck("ring_noise_tb.sp")
    text = _replace_block(text, "holds", "\n".join(holds))
    text = _replace_block(text, "points", "\n".join(ctl))
    figs = spicerun.run_deck(text, rundir, params=dict(_band_params(band), vcv="%.5f" % vc),
                             name="ring_noise", need=["ring_noise_done"])
    body_ohm = check_bodies(figs, alias, "ring_noise")
    res = {}
    for (g, o), f in files.items():
        raw = read_raw_ascii(f)
        if len(raw["frequency"]) != len(FGRID):
            raise NoiseError("unexpected frequency grid in " + f)
        res[(g, o)] = device_densities(raw, alias)
    return res, outs, {"x1." + i for i, _ in kit}, body_ohm


def ring_group(inst):
    """(group, read at the held nodes) of a ring device such as xmpt0."""
    hits = [(g, stage) for g, pattern, stage in RING_GROUPS if re.fullmatch(pattern, inst.lower())]
    if len(hits) != 1:
        raise NoiseError("ring device %s is in %d groups (RING_GROUPS)" % (inst, len(hits)))
    return hits[0]


def ring_phase_noise(isfr, res, outs, resistors=()):
    """{group: (white, 1/f)} of S_phi (rad^2/Hz), and the kit resistors' S_phi."""
    h = isfr["h"]
    npt = h.shape[1]
    w2 = (2 * math.pi * FGRID) ** 2
    groups = {}

    res_part = np.zeros_like(FGRID)

    def add(group, white, flick, dev):
        nonlocal res_part
        gw, gf = groups.get(group, (0.0, 0.0))
        groups[group] = (gw + white, gf + flick)
        if dev in resistors:
            res_part = res_part + white + flick

    devs = set()
    for (g, o), (tot, flk) in res.items():
        devs.update(tot.keys())
    for dev in sorted(devs):
        if not dev.startswith("x1."):
            continue
        grp, stage = ring_group(dev.split(".")[1])
        if stage:
            for j in range(len(RING_NODES)):
                o = outs[j]
                S = np.array([res[(g, o)][0].get(dev, np.zeros_like(FGRID)) for g in range(npt)])
                F = np.array([res[(g, o)][1].get(dev, np.zeros_like(FGRID)) for g in range(npt)])
                W = np.clip(S - F, 0, None)
                white = (h[j][:, None] ** 2 * W).mean(axis=0) / w2
                flick = ((h[j][:, None] * np.sqrt(F)).mean(axis=0)) ** 2 / w2
                add(grp, white, flick, dev)
        else:
            S = np.array([res[(g, "fm")][0].get(dev, np.zeros_like(FGRID)) for g in range(npt)])
            F = np.array([res[(g, "fm")][1].get(dev, np.zeros_like(FGRID)) for g in range(npt)])
            add(grp, np.clip(S - F, 0, None).mean(axis=0) / FGRID ** 2,
                F.mean(axis=0) / FGRID ** 2, dev)
    return groups, res_part


# -- loop sources ----------------------------------------------------------------------------------
def loop_sources(rundir, icp_a, n, f0, t_on, code=512):
    rd = os.path.abspath(rundir)
    text = _deck("loop_noise_tb.sp")
    fcp, fss = os.path.join(rd, "loop_noise_cp.raw"), os.path.join(rd, "loop_noise_ssc.raw")
    for f in (fcp, fss):
        if os.path.exists(f):
            os.remove(f)
    text = text.replace("write loop_noise_cp.raw", "write " + fcp)
    text = text.replace("write loop_noise_ssc.raw", "write " + fss)
    prefix = {"bias": "xbias", "cp": "xcp", "ssc": "xssc"}
    kit = kit_resistors(list(prefix))
    resistors = {prefix[c] + "." + i for c in kit for i, _ in kit[c]}
    bodies, body_ctl, alias = silent_body_noise(
        [prefix[c] + "." + i for c in prefix for i, m in kit[c] if KIT_RES[m] == "silent body"])
    text = _replace_block(text, "resnoise", "\n".join(bodies))
    text = _replace_block(text, "resnoise-op", "\n".join(["op"] + body_ctl + ["destroy all"]))
    figs = spicerun.run_deck(text, rundir, name="loop_noise", params={"code": int(code)},
                             need=["noise_icp_a", "noise_issc_a", "noise_cp_1meg_a",
                                   "noise_ssc_1meg_a"])
    body_ohm = check_bodies(figs, alias, "loop_noise")
    icp = icp_a if icp_a is not None else abs(figs["noise_icp_a"])
    if not 1e-6 < icp < 1e-4:
        raise NoiseError("pump current %.3g A out of range" % icp)
    # A spurious op of the kit poly resistor gives a fraction of the 22 uA of Issc at mid code.
    if not 10e-6 < abs(figs["noise_issc_a"]) < 45e-6:
        raise NoiseError("sensing current %.3g A out of range (a spurious operating point?)"
                         % figs["noise_issc_a"])
    d = t_on * FREF
    cs_cx = CP / (CX + CP)
    out = {"pump": 0.0, "ssc": 0.0, "bias": 0.0}
    out_res = dict(out)
    for f, kind in ((fcp, "cp"), (fss, "ssc")):
        tot, flk = device_densities(read_raw_ascii(f), alias)
        for dev, S in tot.items():
            F = flk.get(dev, np.zeros_like(S))
            W = np.clip(S - F, 0, None)
            if kind == "cp":
                si = W * d + F * d * d
            else:
                si = cs_cx ** 2 * (W / 2 + F / 4)
            top = dev.split(".")[0]
            grp = "bias" if top == "xbias" else ("pump" if kind == "cp" else "ssc")
            if top not in ("xbias", "xcp", "xssc"):
                continue
            out[grp] = out[grp] + si
            if dev in resistors:
                out_res[grp] = out_res[grp] + si
    tk = TEMP.get(_corner_key(), 27.0) + 273.15
    f4 = f0 / 4
    out["ssc"] = out["ssc"] + 2 * f4 * 2 * KT_K * tk * CX * cs_cx   # kT/C of reset and share
    conv = (2 * math.pi / icp) ** 2
    sphi_in = {k: v * conv for k, v in out.items()}
    sphi_in["reference"] = np.full_like(FGRID, 2 * 10 ** (L_XTAL / 10))
    sphi_res = {k: v * conv + np.zeros_like(FGRID) for k, v in out_res.items()}
    counts = {k: sum(1 for r in resistors if r.startswith(prefix[c] + "."))
              for k, c in (("pump", "cp"), ("ssc", "ssc"), ("bias", "bias"))}
    return sphi_in, icp, figs, {"res": sphi_res, "count": counts, "body_ohm": body_ohm}


# -- closed loop and jitter ------------------------------------------------------------------------
def transfers(f, fn, zeta, x):
    """|H/N|^2 of noise at the detector, and the ring's own transfer."""
    s = 2j * math.pi * f
    wn = 2 * math.pi * fn
    den = s ** 2 + 2 * zeta * wn * s + wn ** 2
    # The sensing circuit also senses the ring's own frequency noise, which leaves only 1/(1 + x)
    # of the damping on it (1 - H/N at x = 0).
    ring = s * (s + 2 * zeta * wn / (1 + x)) / den
    return np.abs(wn ** 2 / den) ** 2, np.abs(ring) ** 2


def sensing_x(p, r):
    """x of G = G0 (1 + x) at lock, from the fit p and loop.solve()'s r."""
    try:
        f4 = r["f_out"] / 4
        cs = r["csh"] * r["cp"] / (r["csh"] + r["cp"])
        x = r["g"] / (f4 * cs) - 1
        x_kv = r["kv"] * (r["veq_trim"] - p["ssc_vx0"]) / r["f_out"]
    except (KeyError, TypeError, ZeroDivisionError) as e:
        raise NoiseError("no sensing gain x from the fit: %s" % e)
    if not (0 < x < 2 and abs(x - x_kv) < 1e-6):
        raise NoiseError("sensing gain x %.6g from G, %.6g from Kv (Vx - vx0) / f" % (x, x_kv))
    return x


def integrate_L(fgrid, sphi, f0, lo=F_LO, hi=F_HI):
    """rms jitter (s) of a one-sided S_phi, log-log interpolated over lo..hi."""
    ff = np.logspace(math.log10(lo), math.log10(hi), 2000)
    sp = np.exp(np.interp(np.log(ff), np.log(fgrid), np.log(np.maximum(sphi, 1e-300))))
    var = float(np.sum(0.5 * (sp[1:] + sp[:-1]) * np.diff(ff)))
    return math.sqrt(var) / (2 * math.pi * f0)


def _db(sphi):
    return 10 * np.log10(np.maximum(sphi, 1e-300) / 2)


def _at(f, arr, x):
    return float(np.interp(math.log(x), np.log(f), arr))


def budget(rundir, fn_hz, zeta, icp_a=None, n=32, f0_hz=1e9, t_on_s=None, x=None, code=512):
    if x is None or not 0 <= x < 2:
        raise NoiseError("no sensing gain x (G = G0 (1 + x)) given: %s" % x)
    hl, hh = transfers(FGRID, fn_hz, zeta, x)
    os.makedirs(rundir, exist_ok=True)
    _check_nodes()
    t_on = t_on_s if t_on_s is not None else T_ON.get(_corner_key())
    if t_on is None:
        raise NoiseError("no PFD on-time for corner %s: pass t_on_s" % spicerun.corner())
    sel = find_f0(rundir, f0_hz)
    isfr = isf(rundir, sel["band"], sel["vc"], f0_hz)
    if abs(isfr["f_ref"] / f0_hz - 1) > 0.02:
        raise NoiseError("ISF run at %.1f MHz, not %.0f" % (isfr["f_ref"] / 1e6, f0_hz / 1e6))
    res, outs, ring_res, ring_body = ring_noise(rundir, sel["band"], sel["vc"], isfr)
    groups, ring_res_part = ring_phase_noise(isfr, res, outs, ring_res)
    ring_w = sum(v[0] for v in groups.values())
    ring_f = sum(v[1] for v in groups.values())
    ring = ring_w + ring_f
    # 1/f^3 corner
    r = ring_f / np.maximum(ring_w, 1e-300)
    lr = np.log(r)
    corner = float("nan")
    for i in range(len(FGRID) - 1):
        if lr[i] >= 0 > lr[i + 1]:
            frac = lr[i] / (lr[i] - lr[i + 1])
            corner = float(math.exp(math.log(FGRID[i]) + frac * math.log(FGRID[i + 1] / FGRID[i])))
            break
    if math.isnan(corner):
        corner = float(FGRID[0] if lr[0] < 0 else FGRID[-1])
    sphi_in, icp, lfigs, lres = loop_sources(rundir, icp_a, n, f0_hz, t_on, code)
    out = {"ring": ring * hh}
    for k, v in sphi_in.items():
        out[k] = v * n * n * hl
    jit = {k: integrate_L(FGRID, v, f0_hz) * 1e12 for k, v in out.items()}
    out_res = {"ring": ring_res_part * hh}
    for k, v in lres["res"].items():
        out_res[k] = v * n * n * hl
    jit_res = {k: integrate_L(FGRID, v, f0_hz) * 1e12 if np.any(v > 0) else 0.0
               for k, v in out_res.items()}
    total = sum(out.values())
    res_d = {
        "L_100k_dbc": _at(FGRID, _db(ring), 1e5),
        "L_1M_dbc": _at(FGRID, _db(ring), 1e6),
        "L_10M_dbc": _at(FGRID, _db(ring), 1e7),
        "corner_hz": corner,
        "Lout_100k_dbc": _at(FGRID, _db(total), 1e5),
        "Lout_1M_dbc": _at(FGRID, _db(total), 1e6),
        "Lout_10M_dbc": _at(FGRID, _db(total), 1e7),
        "jitter_ring_ps": jit["ring"],
        "jitter_pump_ps": jit["pump"],
        "jitter_ssc_ps": jit["ssc"],
        "jitter_bias_ps": jit["bias"],
        "jitter_ref_ps": jit["reference"],
        "jitter_ps": math.sqrt(sum(v * v for v in jit.values())),
        "jitter_ring_res_ps": jit_res["ring"],
        "jitter_pump_res_ps": jit_res["pump"],
        "jitter_ssc_res_ps": jit_res["ssc"],
        "jitter_bias_res_ps": jit_res["bias"],
        "res_count_ring": len(ring_res),
        "res_count_pump": lres["count"]["pump"],
        "res_count_ssc": lres["count"]["ssc"],
        "res_count_bias": lres["count"]["bias"],
        "band": sel["band"],
        "vc_v": sel["vc"],
        "f_ring_hz": isfr["f_ref"],
        "kvf_per_v": sel["kvf"],
        "icp_a": icp,
        "t_on_s": t_on,
        "isf_kicks": len(RING_NODES) * NKICK,
        "isf_points": NKICK,
        "fn_hz": fn_hz,
        "zeta": zeta,
        "sensing_x": x,
    }
    corner_name = spicerun.corner()
    for j, n_ in enumerate(BIAS_NODES):
        res_d["kf_%s_hz_per_v" % n_] = float(isfr["kfv"][j])
    for j, n_ in enumerate(RING_NODES):
        res_d["isf_%s_rms" % n_] = float(np.sqrt((isfr["h"][j] ** 2).mean()))
        res_d["isf_%s_mean" % n_] = float(isfr["h"][j].mean())
    for g, (w, f) in groups.items():
        key = re.sub(r"[^a-z0-9]+", "_", g.lower()).strip("_")
        res_d["L_1M_%s_dbc" % key] = _at(FGRID, _db(w + f), 1e6)
    curves = {"f": FGRID, "ring_free": ring, "ring_groups": groups, "locked": out,
              "h": isfr["h"], "tau_raw": isfr["tau"], "h_raw": isfr["h_raw"]}
    res_d["curves"] = curves
    bodies = dict(ring_body, **lres["body_ohm"])
    with open(os.path.join(rundir, "noise_budget.json"), "w") as f:
        json.dump({k: v for k, v in res_d.items() if k != "curves"} | {"corner": corner_name} |
                  {"f": FGRID.tolist(),
                   "ring_free_dbc": _db(ring).tolist(),
                   "ring_groups_dbc": {g: _db(w + fl).tolist() for g, (w, fl) in groups.items()},
                   "locked_dbc": {k: _db(v).tolist() for k, v in out.items()},
                   "resistors_dbc": {k: _db(v).tolist() for k, v in out_res.items()},
                   "body_ohm": bodies,
                   "isf_tau": [list(map(float, t)) for t in isfr["tau"]],
                   "isf_h_rad_per_c": [list(map(float, h)) for h in isfr["h_raw"]]}, f, indent=1)
    return res_d


def plot(js, path, title):
    """Phase noise by source from a run's noise_budget.json."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.array(js["f"])
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    tot = 10 * np.log10(sum(10 ** (np.array(v) / 10) for v in js["locked_dbc"].values()))
    ax.semilogx(f, tot, color="0.6", lw=4, label="locked: total", zorder=1)
    ax.semilogx(f, js["ring_free_dbc"], "k--", lw=1.5, label="ring, free-running", zorder=3)
    for g, v in sorted(js["ring_groups_dbc"].items()):
        ax.semilogx(f, v, ":", lw=1, label="  " + g, zorder=2)
    for k, v in js["locked_dbc"].items():
        ax.semilogx(f, v, lw=1.2, label="locked: " + k, zorder=3)
    ax.axvspan(F_LO, F_HI, color="0.94", zorder=0)
    ax.plot([1e6], [-98], "rv", label="ring budget -98 dBc/Hz", zorder=4)
    ax.set_xlim(1e3, 1e8)
    ax.set_ylim(-170, -40)
    ax.set_xlabel("offset (Hz); shaded: jitter band 10 kHz - 15 MHz")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, loc="lower left", ncol=2)
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description="jitter budget from device noise and ISF")
    ap.add_argument("--params", help="fitted parameter file (model/fit.py): fn, zeta, x, Icp and "
                    "the PFD's on-time at N = 32 as the model bench takes them")
    ap.add_argument("--fn", type=float, help="loop natural frequency, Hz")
    ap.add_argument("--zeta", type=float, help="loop damping factor")
    ap.add_argument("--x", type=float, help="sensing gain x of G = G0 (1 + x)")
    ap.add_argument("--icp", type=float, default=None, help="pump current, A (default: measured)")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--plot", default=None, help="write the phase-noise-by-source PNG here")
    ap.add_argument("--run", default="", help="the words that name the run on the plot's title")
    ap.add_argument("--replot", action="store_true",
                    help="only redraw --plot from RUNDIR/noise_budget.json of an earlier run")
    a = ap.parse_args(argv)
    rundir = a.rundir or os.path.join(ROOT, "build", "run", "noise", spicerun.corner())
    jpath = os.path.join(rundir, "noise_budget.json")
    if a.replot:
        if not a.plot or not os.path.exists(jpath):
            print("noise: FAILED: --replot needs --plot and %s" % jpath)
            return 1
        with open(jpath) as f:
            js = json.load(f)
        plot(js, a.plot, _title(js) + (" (%s)" % a.run if a.run else ""))
        return 0
    given = [v is not None for v in (a.fn, a.zeta, a.x)]
    if (a.params and any(given)) or not (a.params or all(given)):
        print("noise: FAILED: give either --params or all of --fn, --zeta and --x")
        return 1
    try:
        if a.params:
            p = fit.read_params(a.params)
            r = loop.solve(p, 32)
            res = budget(rundir, r["fn"], r["zeta"], icp_a=r["icp"], n=32, f0_hz=r["f_out"],
                         t_on_s=p["pfd_on_s"], x=sensing_x(p, r), code=r["trim_code"])
        else:
            res = budget(rundir, a.fn, a.zeta, icp_a=a.icp, x=a.x)
    except (NoiseError, spicerun.SpiceError, fit.FitError, loop.LoopError, OSError, KeyError) as e:
        print("noise: FAILED: %s" % e)
        return 1
    for k, v in res.items():
        if k != "curves":
            print("%s = %.6g" % (k, v))
    if a.plot:
        with open(jpath) as f:
            js = json.load(f)
        plot(js, a.plot, _title(js) + (" (%s)" % a.run if a.run else ""))
    return 0


def _title(js):
    head = "model/noise.py at %s: ring %.0f MHz (band %d, vc %.3f V)" % (
        js.get("corner", "?"), js["f_ring_hz"] / 1e6, js["band"], js["vc_v"])
    loop_line = "loop fn %.2f MHz, zeta %.2f, x %.3f; jitter %.1f ps" % (
        js["fn_hz"] / 1e6, js["zeta"], js.get("sensing_x", float("nan")), js["jitter_ps"])
    return head + "\n" + loop_line


if __name__ == "__main__":
    sys.exit(main())

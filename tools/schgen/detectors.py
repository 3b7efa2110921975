#!/usr/bin/env python3
"""Writes xschem/pfd.sch/.sym and xschem/bbpd.sch/.sym (flat, labelled pins).
Usage: python3 gen.py OUTDIR"""
import sys, os

KIT = "sky130_fd_pr/"


class Sch:
    def __init__(self, cell, ports, title):
        self.cell = cell
        self.ports = ports          # list of (name, dir) dir in in/out/inout, in symbol order
        self.lines = []
        self.nlab = 0
        self.title = title
        self.col = 0
        self.row = 0
        self.x0 = 0
        self.y0 = 0
        self.groups = []
        self.gx = 0
        self.gy = 0

    # --- placement: each gate is a group placed in a column; groups flow down then across
    def group(self, title, nrows=2):
        # start a new group of devices (one gate); groups stack in columns of height 1400
        h = 160 * nrows + 80
        if self.gy + h > 1500:
            self.gy = 0
            self.gx += 620
        self.cx = self.gx
        self.cy = self.gy + 60
        self.lines.append(f"T {{{title}}} {self.gx - 40} {self.gy} 0 0 0.3 0.3 {{}}")
        self.gy += h
        self.slot = 0

    def _pos(self):
        x = self.cx
        y = self.cy + 40 + 160 * self.slot
        self.slot += 1
        return x, y

    def lab(self, x, y, net, flip=0):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nlab} lab={net}}}")

    def mos(self, kind, name, d, g, s, b, w, l, note, nf=1, lvt=False):
        x, y = self._pos()
        model = f"{kind}fet_01v8" + ("_lvt" if lvt else "")
        self.lines.append(
            f"C {{{KIT}{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf={nf} mult=1 "
            f"model={model} spiceprefix=X}}")
        if kind == "n":
            dy, sy = y - 30, y + 30
        else:
            dy, sy = y + 30, y - 30
        self.lab(x + 20, dy, d, 1)
        self.lab(x - 20, y, g, 0)
        self.lab(x + 20, sy, s, 1)
        self.lab(x + 20, y, b, 1)
        self.lines.append(f"T {{{note}}} {x + 90} {y - 20} 0 0 0.2 0.2 {{}}")

    def cap(self, name, p, m, value, note):
        x, y = self._pos()
        self.lines.append(f"C {{capa.sym}} {x + 20} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.lab(x + 20, y - 30, p, 1)
        self.lab(x + 20, y + 30, m, 1)
        self.lines.append(f"T {{{note}}} {x + 90} {y - 20} 0 0 0.2 0.2 {{}}")

    def write(self, outdir):
        hdr = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        body = []
        body.append(f"T {{{self.title}}} -600 -260 0 0 0.4 0.4 {{}}")
        for i, (n, d) in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
            body.append(f"C {{{sym}}} -500 {-200 + 20 * i} 0 0 {{name=p{i + 1} lab={n}}}")
        with open(os.path.join(outdir, self.cell + ".sch"), "w") as f:
            f.write(hdr + "\n".join(body + self.lines) + "\n")
        self.write_sym(outdir)

    def write_sym(self, outdir):
        ins = [p for p in self.ports if p[1] == "in"]
        outs = [p for p in self.ports if p[1] == "out"]
        h = 20 * max(len(ins), len(outs)) + 20
        s = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}"]
        s += [f"L 4 -60 -{h} 60 -{h} {{}}", f"L 4 60 -{h} 60 {h} {{}}",
              f"L 4 60 {h} -60 {h} {{}}", f"L 4 -60 {h} -60 -{h} {{}}"]
        yi = -h + 20
        yo = -h + 20
        for n, d in self.ports:
            if d == "in":
                y = yi; yi += 20
                s.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={n} dir=in}}")
                s.append(f"L 4 -80 {y} -60 {y} {{}}")
                s.append(f"T {{{n}}} -55 {y - 4} 0 0 0.2 0.2 {{}}")
            elif d == "out":
                y = yo; yo += 20
                s.append(f"B 5 57.5 {y - 2.5} 62.5 {y + 2.5} {{name={n} dir=out}}")
                s.append(f"L 4 60 {y} 80 {y} {{}}")
                s.append(f"T {{{n}}} 55 {y - 4} 0 1 0.2 0.2 {{}}")
            else:
                y = -h if n == "vdd" else h
                s.append(f"B 5 -2.5 {y - 2.5} 2.5 {y + 2.5} {{name={n} dir=inout}}")
                s.append(f"T {{{n}}} 5 {y + (4 if n == 'vdd' else -16)} 0 0 0.2 0.2 {{}}")
        s.append(f"T {{@symname}} -40 -5 0 0 0.2 0.2 {{}}")
        s.append(f"T {{@name}} -40 10 0 0 0.2 0.2 {{}}")
        with open(os.path.join(outdir, self.cell + ".sym"), "w") as f:
            f.write("\n".join(s) + "\n")

    # --- gates built of the kit's 1.8 V devices
    def inv(self, name, a, y, wn, wp, l, note, vdd="vdd", vss="vss"):
        self.group(f"{name}: {y} = not {a}", 2)
        self.mos("p", f"M{name}p", y, a, vdd, "vdd", wp, l, note)
        self.mos("n", f"M{name}n", y, a, vss, "vss", wn, l, note)

    def nand(self, name, ins, y, wn, wp, l, note):
        """ins[0] is the input nearest the output in the nMOS stack (give it the latest signal)."""
        k = len(ins)
        self.group(f"{name}: {y} = nand({', '.join(ins)})", 2 * k)
        for i, a in enumerate(ins):
            self.mos("p", f"M{name}p{i}", y, a, "vdd", "vdd", wp, l, note if i == 0 else "parallel pull-up, as above")
        top = y
        for i, a in enumerate(ins):
            bot = "vss" if i == k - 1 else f"{name}_s{i}"
            self.mos("n", f"M{name}n{i}", top, a, bot, "vss", wn, l,
                     note if i == 0 else "series pull-down, same width")
            top = bot

    def nand_sym(self, name, a, b, y, wn, wp, l, note):
        """NAND of the four inputs a + b built as two parallel nMOS stacks, a-over-b and b-over-a,
        so both halves see the same load and delay whichever arrives last."""
        ins = a + b
        self.group(f"{name}: {y} = nand({', '.join(ins)}), two mirrored stacks", 3 * len(ins))
        for i, g in enumerate(ins):
            self.mos("p", f"M{name}p{i}", y, g, "vdd", "vdd", wp, l, note if i == 0 else "parallel pull-up, as above")
        for k, order in enumerate((a + b, b + a)):
            top = y
            for i, g in enumerate(order):
                bot = "vss" if i == len(order) - 1 else f"{name}_{'ab'[k]}{i}"
                self.mos("n", f"M{name}n{'ab'[k]}{i}", top, g, bot, "vss", wn, l,
                         "mirrored stack: same width, order swapped" if (i or k) else note)
                top = bot

    def nor(self, name, ins, y, wn, wp, l, note):
        k = len(ins)
        self.group(f"{name}: {y} = nor({', '.join(ins)})", 2 * k)
        top = "vdd"
        for i, a in enumerate(reversed(ins)):
            # ins[0] nearest the output in the pMOS stack
            j = k - 1 - i
            bot = y if j == 0 else f"{name}_s{j}"
            self.mos("p", f"M{name}p{j}", bot, a, top, "vdd", wp, l,
                     note if j == 0 else "series pull-up, same width")
            top = bot
        for i, a in enumerate(ins):
            self.mos("n", f"M{name}n{i}", y, a, "vss", "vss", wn, l, "parallel pull-down, as above")

    def tg(self, name, a, y, wn, wp, l, note):
        self.group(f"{name}: {y} = {a} (pass gate, always on)", 2)
        self.mos("p", f"M{name}p", y, "vss", a, "vdd", wp, l, note)
        self.mos("n", f"M{name}n", y, "vdd", a, "vss", wn, l, note)

    def cw(self, net, ff, note):
        self.group(f"wire load on {net}", 1)
        self.cap(f"cw_{net}", net, "vss", f"{ff}f", note)


# ---------------------------------------------------------------------------------------------
L = 0.15      # logic length
LD = 0.5      # delay-cell length
LDP = float(os.environ.get("LDP", "0.15"))


def nand_core(s, side, inp, flop, tag, wn2, wp2):
    """One half of the nine-NAND tri-state detector.  inp: active-low input (inverted ref/fb).
    flop: active-low output ('arrived'); rs: active-low reset."""
    a1, a2, a3 = f"{tag}1", f"{tag}2", f"{tag}3"
    s.nand(f"{tag}n1", [flop, inp], a1, wn2, wp2, L,
           f"{side} edge gate: 2x stack n, p 1x; feedback input on top")
    s.nand(f"{tag}n2", [a3, a1], a2, wn2, wp2, L, f"{side} re-arm latch: same cell as {tag}n1")
    s.nand(f"{tag}n3", [a2, "rs"], a3, wn2, wp2, L, f"{side} re-arm latch: same cell as {tag}n1")
    s.nand(f"{tag}n4", ["rs", a1, a2], flop, 2.52, 1.26, L,
           f"{side} output NAND3: n 2.52 (3-high) so it settles before the reset; rs on top")
    return a1, a2, a3


def pfd(outdir):
    s = Sch("pfd", [("ref", "in"), ("fb", "in"), ("rst", "in"), ("up", "out"), ("upb", "out"),
                    ("dn", "out"), ("dnb", "out"), ("vdd", "inout"), ("vss", "inout")],
            "pfd: nine-NAND tri-state PFD, rising edges, reset delay; up/upb, dn/dnb matched complements")
    # input inverters: the same single gate on ref and fb (equal load), give active-low edges
    s.inv("ir", "ref", "rn", 0.42, 0.84, L, "input inverter, same on ref and fb: equal load")
    s.inv("if", "fb", "fn", 0.42, 0.84, L, "input inverter, same on ref and fb: equal load")
    s.inv("irst", "rst", "rstb", 0.42, 0.84, L, "rst is slow control logic: minimum inverter")
    x1, x2, x3 = nand_core(s, "ref", "rn", "ub", "x", 0.84, 0.84)
    y1, y2, y3 = nand_core(s, "fb", "fn", "db", "y", 0.84, 0.84)
    # reset: taps of ub and db (buffered so the reset gate's Miller load does not slow whichever
    # side arrives last), both arrived -> rg low; gated with rst, then the delay
    s.inv("ta", "ub", "ua_t", 0.42, 1.26, L, "tap: isolates ub from the reset gate; p 1.26 for a quick rise")
    s.inv("tb", "db", "da_t", 0.42, 1.26, L, "tap: isolates db from the reset gate, as ta")
    s.nand_sym("rg", ["ua_t"], ["da_t"], "rg", 0.84, 0.84, L,
               "both arrived: two 2-high stacks of 0.84, mirrored for ref/fb symmetry")
    s.nand("rgr", ["rg", "rstb"], "rd0", 0.84, 1.68, L, "merges async rst into the reset (rd0 = reset | rst); p 1.68")
    s.inv("d3", "rd0", "rs", 1.26, 1.68, L, "drives 4 gates of rs: n 1.26; tap-rg-rgr-d3-NAND3 is the reset delay")
    # outputs: ub, db are active low. upb = inv(inv(ub)), up = inv(pass(ub)): equal depth
    for side, b, o, ob in (("up", "ub", "up", "upb"), ("dn", "db", "dn", "dnb")):
        s.inv(f"{side}a", b, f"{side}_m", 0.42, 0.84, L, "first stage of the true path: unit")
        s.inv(f"{side}b", f"{side}_m", ob, 0.84, 1.68, L, "drives the pump switch (5 fF + 2 fF): 2x unit")
        s.tg(f"{side}t", b, f"{side}_t", 0.42, 0.42, L, "pass gate: delay equal to one unit inverter")
        s.inv(f"{side}c", f"{side}_t", o, 0.84, 1.68, L, "drives the pump switch (5 fF + 2 fF): 2x unit")
        if os.environ.get("NOKEEP"): continue
        s.inv(f"{side}k1", o, ob, 0.42, 0.42, LD, "weak keeper: pulls the up/upb crossing to mid-rail")
        s.inv(f"{side}k2", ob, o, 0.42, 0.42, LD, "weak keeper, as k1")
    # wire loads of the internal nets, 2 fF per fan-out
    fan = {"rn": 1, "fn": 1, "rstb": 1, "x1": 2, "x2": 2, "x3": 1, "y1": 2, "y2": 2, "y3": 1,
           "ub": 4, "db": 4, "ua_t": 1, "da_t": 1, "rg": 1, "rd0": 1, "rs": 4,
           "up_m": 1, "up_t": 1, "dn_m": 1, "dn_t": 1}
    for n, k in fan.items():
        s.cw(n, 2 * k, f"wire estimate: {k} fan-out x 2 fF")
    s.write(outdir)


def bbpd(outdir):
    s = Sch("bbpd", [("ref", "in"), ("fb", "in"), ("bb", "out"), ("vdd", "inout"), ("vss", "inout")],
            "bbpd: edge front end (nine-NAND) -> NAND mutex with metastability filter -> NOR hold latch")
    s.inv("ir", "ref", "rn", 0.42, 0.84, L, "input inverter, same on ref and fb: equal load")
    s.inv("if", "fb", "fn", 0.42, 0.84, L, "input inverter, same on ref and fb: equal load")
    nand_core(s, "ref", "rn", "ua", "x", 0.84, 0.84)
    nand_core(s, "fb", "fn", "da", "y", 0.84, 0.84)
    s.nand_sym("rg", ["x1", "x2"], ["y1", "y2"], "rg", 0.84, 0.84, L,
               "both arrived: two 4-high stacks of 0.84, mirrored for ref/fb symmetry")
    s.inv("d1", "rg", "rd1", 0.42, 0.84, LD, "delay: lets the mutex resolve before requests drop")
    s.inv("d2", "rd1", "rd2", 0.42, 0.84, LD, "delay: L 0.5, as d1")
    s.inv("d3", "rd2", "rd3", 0.42, 0.84, LD, "delay: L 0.5, as d1")
    s.inv("d4", "rd3", "rs", 0.84, 1.68, L, "drives 4 gates of rs: 2x unit")
    # requests, active high
    s.inv("qa", "ua", "ra", 0.84, 1.68, L, "request ref: 2x unit, equal on both sides")
    s.inv("qb", "da", "rb", 0.84, 1.68, L, "request fb: 2x unit, equal on both sides")
    # mutex: cross-coupled NANDs; request at the bottom of the stack on both sides
    s.nand("ma", ["ob", "ra"], "oa", 0.84, 0.84, L, "mutex half: 2x stack n; mirror of mb")
    s.nand("mb", ["oa", "rb"], "ob", 0.84, 0.84, L, "mutex half: mirror of ma")
    # filter: ga high only when ob - oa > |Vtp|
    s.group("filter ga: pMOS source on ob", 2)
    s.mos("p", "Mfap", "ga", "oa", "ob", "vdd", 0.84, L, "filter: conducts only when ob - oa > |Vtp|")
    s.mos("n", "Mfan", "ga", "oa", "vss", "vss", 0.42, L, "filter pull-down: holds ga low in metastability")
    s.group("filter gb: pMOS source on oa", 2)
    s.mos("p", "Mfbp", "gb", "ob", "oa", "vdd", 0.84, L, "filter: mirror of Mfap")
    s.mos("n", "Mfbn", "gb", "ob", "vss", "vss", 0.42, L, "filter pull-down: mirror of Mfan")
    # hold latch: ga (ref first, fb late) sets q = 1
    s.nor("la", ["qn", "gb"], "q", 0.42, 1.68, L, "hold latch NOR: 2x stack p 1.68")
    s.nor("lb", ["q", "ga"], "qn", 0.42, 1.68, L, "hold latch NOR: mirror of la")
    s.inv("ob", "qn", "bb", 0.84, 1.68, L, "output: bb = not qn (= q), drives logic input")
    s.inv("od", "q", "q_dummy", 0.84, 1.68, L, "dummy: same load on q as bb's inverter puts on qn")
    fan = {"rn": 1, "fn": 1, "x1": 3, "x2": 3, "x3": 1, "y1": 3, "y2": 3, "y3": 1,
           "ua": 2, "da": 2, "rg": 1, "rd1": 1, "rd2": 1, "rd3": 1, "rs": 4, "ra": 1, "rb": 1,
           "oa": 3, "ob": 3, "ga": 1, "gb": 1, "q": 2, "qn": 2}
    for n, k in fan.items():
        s.cw(n, 2 * k, f"wire estimate: {k} fan-out x 2 fF")
    s.write(outdir)


if __name__ == "__main__":
    out = sys.argv[1]
    pfd(out)
    bbpd(out)

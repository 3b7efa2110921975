#!/usr/bin/env python3
"""Writes the dividers' xschem schematics and symbols from compact device lists.
Each MOS gets lab_pin labels on its four terminals; each cap two labels; a text beside each device."""
import sys, os
E = lambda k, d: tuple(float(x) for x in os.environ.get(k, d).split(","))
S1 = E("S1", "1.5,0.42,1.0,1.2,1.8,0.8")
S2 = E("S2", "1.0,0.42,0.84,1.5,2.0,0.6")
B1 = E("B1", "0.84,1.68,0.84,1.68")
B2 = E("B2", "0.6,1.68,1.0,2.0")

OUT = sys.argv[1] if len(sys.argv) > 1 else "xschem"
HDR = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MODEL = {"n": "nfet_01v8_lvt", "ns": "nfet_01v8", "p": "pfet_01v8"}


class Cell:
    def __init__(self, name, ports, title):
        self.name, self.ports, self.title = name, ports, title  # ports: list of (name, dir)
        self.devs, self.caps, self.notes = [], [], []

    def m(self, name, kind, d, g, s, w, why, l=0.15, b=None, nf=1):
        if b is None:
            b = "vdd" if kind == "p" else "vss"
        self.devs.append((name, kind, d, g, s, b, w, l, nf, why))

    def c(self, name, p, m, val, why):
        self.caps.append((name, p, m, val, why))

    def note(self, text):
        self.notes.append(text)

    def sch(self):
        out = [HDR.rstrip("\n")]
        y = -300
        out.append("T {%s} 0 %d 0 0 0.4 0.4 {}" % (self.title, y - 80))
        for i, t in enumerate(self.notes):
            out.append("T {%s} 0 %d 0 0 0.25 0.25 {}" % (t, y - 40 + 0 * i))
            y += 20 * (t.count("\n") + 1)
        py = y + 40
        for i, (pn, pd) in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[pd]
            out.append("C {%s} 0 %d 0 0 {name=p%d lab=%s}" % (sym, py + 20 * i, i + 1, pn))
        y0 = py + 20 * len(self.ports) + 120
        items_all = [d[-1] for d in self.devs] + [c[-1] for c in self.caps]
        col_w, row_h, per_col = 200 + 7 * max(len(t) for t in items_all), 140, 12
        lab = [0]

        def lp(x, yy, net):
            lab[0] += 1
            out.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, yy, lab[0], net))

        items = [("m", d) for d in self.devs] + [("c", c) for c in self.caps]
        for k, (kind, it) in enumerate(items):
            x = 100 + (k // per_col) * col_w
            yy = y0 + (k % per_col) * row_h
            if kind == "m":
                name, t, d, g, s, b, w, l, nf, why = it
                model = MODEL[t]
                sym = "sky130_fd_pr/%s.sym" % model
                out.append("C {%s} %d %d 0 0 {name=%s W=%g L=%g nf=%d mult=1 model=%s spiceprefix=X}"
                           % (sym, x, yy, name, w, l, nf, model))
                top, bot = (s, d) if t == "p" else (d, s)
                lp(x + 20, yy - 30, top)
                lp(x - 20, yy, g)
                lp(x + 20, yy + 30, bot)
                lp(x + 20, yy, b)
            else:
                name, p, mm, val, why = it
                out.append("C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s}" % (x, yy, name, val))
                lp(x, yy - 30, p)
                lp(x, yy + 30, mm)
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (why, x + 90, yy - 20))
        return "\n".join(out) + "\n"

    def sym(self):
        ins = [p for p in self.ports if p[1] == "in"]
        outs = [p for p in self.ports if p[1] == "out"]
        h = 20 * max(len(ins), len(outs), 2) + 20
        out = [HDR.rstrip("\n").replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}')]
        out += ["L 4 -60 -%d 60 -%d {}" % (h, h), "L 4 60 -%d 60 %d {}" % (h, h),
                "L 4 60 %d -60 %d {}" % (h, h), "L 4 -60 %d -60 -%d {}" % (h, h)]
        yi = {p[0]: -h + 20 + 20 * i for i, p in enumerate(ins)}
        yo = {p[0]: -h + 20 + 20 * i for i, p in enumerate(outs)}
        sup = [p for p in self.ports if p[1] == "inout"]
        for pn, pd in self.ports:  # pin boxes in port order: the subcircuit's port order
            if pd == "in":
                yy = yi[pn]
                out += ["B 5 -82.5 %g -77.5 %g {name=%s dir=in}" % (yy - 2.5, yy + 2.5, pn),
                        "L 4 -80 %d -60 %d {}" % (yy, yy),
                        "T {%s} -55 %d 0 0 0.2 0.2 {}" % (pn, yy - 6)]
            elif pd == "out":
                yy = yo[pn]
                out += ["B 5 77.5 %g 82.5 %g {name=%s dir=out}" % (yy - 2.5, yy + 2.5, pn),
                        "L 4 60 %d 80 %d {}" % (yy, yy),
                        "T {%s} 55 %d 0 1 0.2 0.2 {}" % (pn, yy - 6)]
            else:
                xx = 0 if pn == "vdd" else 0
                yy = -h - 20 if pn == "vdd" else h + 20
                out += ["B 5 %g %g %g %g {name=%s dir=inout}" % (xx - 2.5, yy - 2.5, xx + 2.5, yy + 2.5, pn),
                        "L 4 0 %d 0 %d {}" % (yy, -h if pn == "vdd" else h),
                        "T {%s} 5 %d 0 0 0.2 0.2 {}" % (pn, yy - 6 if pn == "vdd" else yy - 14)]
        out += ["T {@symname} -50 %d 0 0 0.2 0.2 {}" % (h - 30), "T {@name} -50 %d 0 0 0.2 0.2 {}" % (h - 15)]
        return "\n".join(out) + "\n"

    def write(self):
        open(os.path.join(OUT, self.name + ".sch"), "w").write(self.sch())
        open(os.path.join(OUT, self.name + ".sym"), "w").write(self.sym())


# ---------------------------------------------------------------- shared building blocks
def inv(c, name, a, y, wn, wp, why, kind="n"):
    c.m("MN" + name, kind, y, a, "vss", wn, why)
    c.m("MP" + name, "p", y, a, "vdd", wp, why)


def tspc(c, k, clk, rst, rstb, sz, out, fmax):
    """One TSPC toggle stage (positive-edge on clk), output node q{k}, D tied to q{k}.
    A = !(D | rst) while clk low; B = !A evaluated on clk high, forced high by rstb low;
    Q = !B while clk high, forced low by rst."""
    a, b, q = "a%d" % k, "b%d" % k, "q%d" % k
    wa_p, wa_n, wb_p, wb_n, wq_p, wq_n = sz
    c.m("MP%dr" % k, "p", "u%d" % k, rst, "vdd", wa_p, "A pull-up, reset gate: off in reset so A stays low; 3 pfets in series, each %g um so A rises in the clock-low half at %s" % (wa_p, fmax))
    c.m("MP%dd" % k, "p", "v%d" % k, q, "u%d" % k, wa_p, "A pull-up, D input (D = Q: toggle)")
    c.m("MP%dc" % k, "p", a, clk, "v%d" % k, wa_p, "A pull-up, clock gate: A only rises while the clock is low")
    c.m("MN%dd" % k, "n", a, q, "vss", wa_n, "A pull-down, D input: minimum lvt; A falls only after B is evaluated (self-timed)")
    c.m("MN%dr" % k, "n", a, rst, "vss", 0.42, "holds A low in reset, so B cannot evaluate: release acts on a clock edge")
    c.m("MP%dp" % k, "p", b, clk, "vdd", wb_p, "B precharge in the clock-low half")
    c.m("MP%dr2" % k, "p", b, rstb, "vdd", 0.42, "holds B high in reset even with the clock stopped high (Q pull-up off)")
    c.m("MN%da" % k, "n", b, a, "e%d" % k, wb_n, "B evaluate, A input: %g um lvt so that Q rising (two stages after the edge) is as fast as Q falling (one stage): %s duty" % (wb_n, out))
    c.m("MN%dc" % k, "n", "e%d" % k, clk, "vss", wb_n, "B evaluate, clock foot, same width as the A input")
    c.m("MP%dq" % k, "p", q, b, "vdd", wq_p, "Q pull-up: %g um, wide for the same rise/fall balance" % wq_p)
    c.m("MN%dc2" % k, "n", q, clk, "f%d" % k, wq_n, "Q pull-down 2-stack, clock gate: %g um, narrow to slow the fast (one-stage) fall" % wq_n)
    c.m("MN%db" % k, "n", "f%d" % k, b, "vss", wq_n, "Q pull-down 2-stack, B input")
    c.m("MN%dr3" % k, "n", q, rst, "vss", 0.42, "forces Q low in reset (asynchronous assert); B high keeps the pull-up off, no contention")


def dffr(c, k, d, q, ck, ckb, rst, rstb="rstb"):
    """Static transmission-gate master-slave D flip-flop, rising edge of ck, asynchronous reset to Q = 0.
    Master: TG (ck low) -> m1 -> NAND(m1, rstb) = m2 -> inverter -> TG (ck high) back to m1.
    Slave: TG (ck high) from m2 -> s1 -> NOR(s1, rst) = q -> inverter -> TG (ck low) back to s1."""
    m1, m2, mf, s1, sf = ["%s%d" % (n, k) for n in ("m1_", "m2_", "mf", "s1_", "sf")]
    c.m("MN%dt1" % k, "ns", m1, ckb, d, 0.42, "F%d master input TG (open while ck low); minimum: 500 MHz is slow for it" % k)
    c.m("MP%dt1" % k, "p", m1, ck, d, 0.42, "F%d master input TG, p side" % k)
    c.m("MP%dg1a" % k, "p", m2, m1, "vdd", 0.42, "F%d master NAND(m1, rstb) p" % k)
    c.m("MP%dg1b" % k, "p", m2, rstb, "vdd", 0.42, "F%d master NAND p, reset: m2 = 1, the master holds a 0 like the slave" % k)
    c.m("MN%dg1a" % k, "ns", m2, m1, "g%d" % k, 0.84, "F%d master NAND n stack, 2x for the 2-stack" % k)
    c.m("MN%dg1b" % k, "ns", "g%d" % k, rstb, "vss", 0.84, "F%d master NAND n stack, reset" % k)
    c.m("MN%dfa" % k, "ns", mf, m2, "vss", 0.42, "F%d master keeper inverter, minimum (only holds m1)" % k)
    c.m("MP%dfa" % k, "p", mf, m2, "vdd", 0.42, "F%d master keeper inverter p" % k)
    c.m("MN%dt2" % k, "ns", m1, ck, mf, 0.42, "F%d master keeper TG (closed while ck high)" % k)
    c.m("MP%dt2" % k, "p", m1, ckb, mf, 0.42, "F%d master keeper TG, p side" % k)
    c.m("MN%dt3" % k, "ns", s1, ck, m2, 0.42, "F%d slave input TG (open while ck high)" % k)
    c.m("MP%dt3" % k, "p", s1, ckb, m2, 0.42, "F%d slave input TG, p side" % k)
    c.m("MP%dg2a" % k, "p", "h%d" % k, s1, "vdd", 0.84, "F%d slave NOR(s1, rst) = Q; p stack 2x" % k)
    c.m("MP%dg2b" % k, "p", q, rst, "h%d" % k, 0.84, "F%d slave NOR, reset p" % k)
    c.m("MN%dg2a" % k, "ns", q, s1, "vss", 0.42, "F%d slave NOR n" % k)
    c.m("MN%dg2b" % k, "ns", q, rst, "vss", 0.42, "F%d slave NOR n, reset: Q = 0 at once (asynchronous)" % k)
    c.m("MN%dfb" % k, "ns", sf, q, "vss", 0.42, "F%d slave keeper inverter" % k)
    c.m("MP%dfb" % k, "p", sf, q, "vdd", 0.42, "F%d slave keeper inverter p" % k)
    c.m("MN%dt4" % k, "ns", s1, ckb, sf, 0.42, "F%d slave keeper TG (closed while ck low)" % k)
    c.m("MP%dt4" % k, "p", s1, ck, sf, 0.42, "F%d slave keeper TG, p side" % k)


def clocks(c, inp, nff):
    """Local clock pair for the flip-flops: ckb = !inp, ckd = inp delayed."""
    inv(c, "ckb", inp, "ckb", 0.84, 1.68, "clock input inverter: the only gate on the input (3.1 fF measured); drives %d TG gates" % (4 * nff), "ns")
    inv(c, "ckd", "ckb", "ckd", 0.84, 1.68, "true clock for the TGs, one inverter after ckb (small skew)", "ns")
    inv(c, "rst", "rstb", "rst", 0.42, 0.84, "reset inverter: rst for the NOR gates (static, slow is fine)", "ns")


def build(cells):
    # ---------------------------------------------------------------- div4_tspc
    c = Cell("div4_tspc", [("ck", "in"), ("rstb", "in"), ("ck4", "out"), ("ck2", "out"),
                           ("vdd", "inout"), ("vss", "inout")],
             "div4_tspc: two TSPC toggle stages, ck2 = ck/2, ck4 = ck2/2 toggling on the falling edge of ck2")
    c.note("ck -> inverter cki (squares slow edges) -> TSPC 1 (toggles on cki rising = ck falling) -> q1 -> n1 = !q1 -> ck2 = q1 buffered. "
           "TSPC 2 is clocked by n1: it toggles when n1 rises, i.e. when ck2 falls. ck4 = q2 buffered. "
           "rstb low: A nodes held low, B nodes high, Q nodes pulled low (assert asynchronous; release acts on the next clock edge).")
    inv(c, "cki", "ck", "cki", 1.0, 2.0, "ck squarer: the only load on ck (3 um of gate, 3.6 fF measured, limit 10 fF); sharpens slow ring edges for TSPC 1")
    inv(c, "rst", "rstb", "rst", 0.42, 0.84, "reset inverter (static, slow is fine)")
    tspc(c, 1, "cki", "rst", "rstb", S1, "ck2", "3 GHz (ss)")
    inv(c, "n1", "q1", "n1", B1[0], B1[1], "buffers the dynamic q1; drives the TSPC 2 clock (6 gates, 8 fF wire) and the ck2 driver")
    inv(c, "ck2", "n1", "ck2", B1[2], B1[3], "ck2 driver: 2 fF wire + one SSC gate; p = 2 n")
    tspc(c, 2, "n1", "rst", "rstb", S2, "ck4", "1.5 GHz (ss)")
    inv(c, "m2", "q2", "m2", B2[0], B2[1], "buffers the dynamic q2; p = 2.8 n so its rising edge (q2 falling) matches its falling edge: ck4 duty 50 %")
    inv(c, "ck4", "m2", "ck4", B2[2], B2[3], "ck4 driver: 6 fF wire + three inputs (about 15 fF); p = 2 n")
    c.c("cw_cki", "cki", "vss", "6f", "wire: TSPC 1 clock to its three stages (3 fan-outs x 2 fF)")
    c.c("cw_a1", "a1", "vss", "2f", "wire: 1 fan-out")
    c.c("cw_b1", "b1", "vss", "2f", "wire: 1 fan-out")
    c.c("cw_q1", "q1", "vss", "4f", "wire: D input + n1 (2 fan-outs)")
    c.c("cw_n1", "n1", "vss", "8f", "wire: TSPC 2 three stages + ck2 driver (4 fan-outs)")
    c.c("cw_a2", "a2", "vss", "2f", "wire: 1 fan-out")
    c.c("cw_b2", "b2", "vss", "2f", "wire: 1 fan-out")
    c.c("cw_q2", "q2", "vss", "4f", "wire: D input + m2 (2 fan-outs)")
    c.c("cw_m2", "m2", "vss", "2f", "wire: 1 fan-out")
    c.c("cw_rst", "rst", "vss", "8f", "wire: reset to both stages (4 fan-outs)")
    c.c("cw_ck4", "ck4", "vss", "6f", "wire: ck4 to div678, div4_mon, ssc (3 loads x 2 fF)")
    c.c("cw_ck2", "ck2", "vss", "2f", "wire: ck2 to ssc (1 load)")
    cells.append(c)

    # ---------------------------------------------------------------- div678
    c = Cell("div678", [("ck4", "in"), ("r0", "in"), ("r1", "in"), ("rstb", "in"), ("fb", "out"),
                        ("vdd", "inout"), ("vss", "inout")],
             "div678: 4-bit Johnson counter of static reset flip-flops, feedback d0 = !((q2 | r1) & (q3 | e) | q0b & (q1 | q2)), e = !(r0 | r1)")
    c.note("r1r0 = 00: d0 = !q2 (3-stage Johnson, /6); 01: d0 = !(q2 & q3) (/7, 4 high + 3 low); 10 or 11: d0 = !q3 (/8). "
           "d1 = q0, d2 = q1, d3 = q2; fb = q3 buffered, so each fb edge is a flip-flop output on a ck4 rising edge. "
           "The term q0b & (q1 | q2) is never true where d0 would be 1 in the counting loops; from any other state it clears d0, so every one of the 16 states reaches the loop (self-starting). "
           "rstb low: all flip-flops 0 (asynchronous), fb low; the first fb rising edge is the 4th ck4 rising edge after release.")
    clocks(c, "ck4", 4)
    inv(c, "e", "r01", "e", 0.42, 0.42, "e = !(r0 | r1): second half of the NOR (static control, minimum)", "ns")
    c.m("MPor0", "p", "o1", "r0", "vdd", 0.84, "r01b = !(r0 | r1): NOR p stack, 2x")
    c.m("MPor1", "p", "r01b", "r1", "o1", 0.84, "r01b NOR p stack")
    c.m("MNor0", "ns", "r01b", "r0", "vss", 0.42, "r01b NOR n (static control, minimum)")
    c.m("MNor1", "ns", "r01b", "r1", "vss", 0.42, "r01b NOR n (static control, minimum)")
    inv(c, "r01", "r01b", "r01", 0.42, 0.42, "r01 = r0 | r1 (minimum, static)", "ns")
    # feedback gate: d0 = !( (q2 | r1) & (q3 | e)  |  q0b & (q1 | q2) )
    c.m("MNo1", "ns", "d0", "q2", "k1", 0.84, "ratio branch n: (q2 | r1) in series with (q3 | e); 2x for the 2-stack")
    c.m("MNo2", "ns", "d0", "r1", "k1", 0.84, "ratio branch n, r1: bypasses q2 for /8")
    c.m("MNo3", "ns", "k1", "q3", "vss", 0.84, "ratio branch n, q3")
    c.m("MNo4", "ns", "k1", "e", "vss", 0.84, "ratio branch n, e: bypasses q3 for /6")
    c.m("MNo5", "ns", "d0", "q0b", "k2", 0.84, "self-start branch n: q0b in series with (q1 | q2); in the counting loops it conducts only where d0 is 0 anyway")
    c.m("MNo6", "ns", "k2", "q1", "vss", 0.84, "self-start branch n, q1")
    c.m("MNo7", "ns", "k2", "q2", "vss", 0.84, "self-start branch n, q2")
    c.m("MPo5", "p", "j0", "q0b", "vdd", 1.26, "self-start branch p: q0b parallel to (q1, q2 in series); p stacks up to 4 deep, 1.26 um (500 MHz at ss)")
    c.m("MPo6", "p", "j3", "q1", "vdd", 1.26, "self-start branch p, q1")
    c.m("MPo7", "p", "j0", "q2", "j3", 1.26, "self-start branch p, q2")
    c.m("MPo1", "p", "j1", "q2", "j0", 1.26, "ratio branch p: q2 and r1 in series")
    c.m("MPo2", "p", "d0", "r1", "j1", 1.26, "ratio branch p, r1")
    c.m("MPo3", "p", "j2", "q3", "j0", 1.26, "ratio branch p: q3 and e in series")
    c.m("MPo4", "p", "d0", "e", "j2", 1.26, "ratio branch p, e")
    inv(c, "q0b", "q0", "q0b", 0.42, 0.84, "q0b = !q0 for the self-start term (minimum)", "ns")
    for k, d in enumerate(["d0", "q0", "q1", "q2"]):
        dffr(c, k, d, "q%d" % k, "ckd", "ckb", "rst")
    inv(c, "fbb", "q3", "fbb", 0.42, 0.84, "fb buffer, first inverter: isolates q3 from the fb wire", "ns")
    inv(c, "fb", "fbb", "fb", 0.84, 1.68, "fb driver: PFD + BBPD inputs and 4 fF wire, sharp rising edge", "ns")
    c.c("cw_ckb", "ckb", "vss", "8f", "wire: ckb to four flip-flops (4 fan-outs x 2 fF)")
    c.c("cw_ckd", "ckd", "vss", "8f", "wire: ckd to four flip-flops")
    c.c("cw_rst", "rst", "vss", "8f", "wire: rst to four flip-flops")
    for k, n in enumerate(["q0", "q1", "q2"]):
        c.c("cw_" + n, n, "vss", "4f", "wire: next flip-flop + feedback gate" if n != "q0" else "wire: next flip-flop + q0b inverter")
    c.c("cw_q3", "q3", "vss", "4f", "wire: feedback gate + fb buffer")
    c.c("cw_q0b", "q0b", "vss", "2f", "wire: feedback gate")
    c.c("cw_d0", "d0", "vss", "2f", "wire: flip-flop 0")
    c.c("cw_fb", "fb", "vss", "4f", "wire: fb to PFD and BBPD (2 loads x 2 fF)")
    cells.append(c)

    # ---------------------------------------------------------------- div4_mon
    c = Cell("div4_mon", [("ck4", "in"), ("rstb", "in"), ("ck16", "out"), ("vdd", "inout"), ("vss", "inout")],
             "div4_mon: 2-bit Johnson counter, d0 = !q1, d1 = q0; ck16 = q1 buffered = ck4 / 4, 50 % duty")
    c.note("rstb low: both flip-flops 0 (asynchronous), ck16 low; first ck16 rising edge on the 2nd ck4 rising edge after release.")
    clocks(c, "ck4", 2)
    for k, d in enumerate(["d0", "q0"]):
        dffr(c, k, d, "q%d" % k, "ckd", "ckb", "rst")
    inv(c, "d0", "q1", "d0", 0.42, 0.84, "d0 = !q1 (Johnson twist)", "ns")
    inv(c, "c16b", "q1", "c16b", 0.42, 0.84, "ck16 buffer, first inverter", "ns")
    inv(c, "c16", "c16b", "ck16", 0.42, 0.84, "ck16 driver: one logic input + 2 fF wire (62.5 MHz)", "ns")
    c.c("cw_ckb", "ckb", "vss", "4f", "wire: ckb to two flip-flops")
    c.c("cw_ckd", "ckd", "vss", "4f", "wire: ckd to two flip-flops")
    c.c("cw_rst", "rst", "vss", "4f", "wire: rst to two flip-flops")
    c.c("cw_q0", "q0", "vss", "2f", "wire: flip-flop 1")
    c.c("cw_q1", "q1", "vss", "4f", "wire: d0 inverter + ck16 buffer")
    c.c("cw_d0", "d0", "vss", "2f", "wire: flip-flop 0")
    c.c("cw_ck16", "ck16", "vss", "2f", "wire: ck16 to the logic (1 load)")
    cells.append(c)


if __name__ == "__main__":
    cells = []
    build(cells)
    os.makedirs(OUT, exist_ok=True)
    for c in cells:
        c.write()
        print("wrote", c.name, len(c.devs), "MOS", len(c.caps), "caps")

#!/usr/bin/env python3
"""Device lists of the misc cells; run to (re)write xschem/<cell>.sch/.sym."""
import sys
sys.path.insert(0, __import__("os").path.dirname(__file__))
from small_sch import sch, sym
OUT = sys.argv[1] if len(sys.argv) > 1 else "xschem"
P = dict(v=1)  # sizes, tuned below

def n(name, d, g, s, W, L=0.15, b="vss", nf=1, note="", t="n"):
    return dict(t=t, name=name, d=d, g=g, s=s, b=b, W=W, L=L, nf=nf, note=note)
def p(name, d, g, s, W, L=0.15, b="vdd", nf=1, note="", t="p"):
    return dict(t=t, name=name, d=d, g=g, s=s, b=b, W=W, L=L, nf=nf, note=note)
def cw(name, net, value, note=""):
    return dict(t="cw", name=name, p=net, m="vss", value=value, note=note)

cells = {}

# ---------------- cp_mim
cells["cp_mim"] = ([("vc", "io"), ("vss", "io")], [
    dict(t="mim", name="CP", c0="vc", c1="vss", W=31.47, L=31.47,
         note="Cp = ca (W+dw)(L+dw) = 2 fF/um2 x 31.62 um x 31.62 um = 2.000 pF at tt\n"
              "(kit model: area term only, dw = 0.15 um); c0 (top plate, metal 4 side) on vc,\n"
              "c1 (bottom plate, metal 3) on vss so the bottom-plate parasitic sits on ground"),
], ["cp_mim: loop-filter capacitor Cp of friar-clock, one sky130 MIM (cap_mim_m3_1).",
    "Sized for 2.0 pF at tt; cap corners +12.1 % / -11.5 % (kit ca and dw spread).",
    "Top plate c0 = vc (the sensitive node); bottom plate c1 = vss."])

# ---------------- outbuf: 4 inverters, taper about x3.2, fan-out of the last stage 0.5 pF / 150 fF
OB = dict(n1=1.0, p1=2.2, n2=3.2, p2=7.0, n3=10, p3=24, n4=32, p4=80, nf3=2, nf4=8)
def outbuf():
    o = OB
    return [
        p("MP1", "n1", "ck", "vdd", o["p1"], note="stage 1 p: 2.2x the n for equal edges;\ninput gate about 4 fF (outbuf_tb, tt) < 10 fF budget"),
        n("MN1", "n1", "ck", "vss", o["n1"], note="stage 1 n: smallest that keeps the\ntaper at about 3.2 per stage"),
        p("MP2", "n2", "n1", "vdd", o["p2"], note="stage 2 p: x3.2 taper"),
        n("MN2", "n2", "n1", "vss", o["n2"], note="stage 2 n: x3.2 taper"),
        p("MP3", "n3", "n2", "vdd", o["p3"], nf=o["nf3"], note="stage 3 p: x3.4 taper, 2 fingers;\n2.4x the n so rise and fall of the last stage match"),
        n("MN3", "n3", "n2", "vss", o["n3"], nf=o["nf3"], note="stage 3 n: x3.2 taper, 2 fingers"),
        p("MP4", "clk_out", "n3", "vdd", o["p4"], nf=o["nf4"], note="stage 4 p: drives 0.5 pF; 2.5x the n, 8 fingers of 10 um;\nrise <= 150 ps at ss 125 C 1.71 V"),
        n("MN4", "clk_out", "n3", "vss", o["n4"], nf=o["nf4"], note="stage 4 n: drives 0.5 pF, 8 fingers of 4 um;\nfall <= 150 ps at ss 125 C 1.71 V"),
        cw("cw_n1", "n1", "2f", note="wire load, fan-out 1"),
        cw("cw_n2", "n2", "2f", note="wire load, fan-out 1"),
        cw("cw_n3", "n3", "2f", note="wire load, fan-out 1"),
    ]
cells["outbuf"] = ([("ck", "in"), ("clk_out", "out"), ("vdd", "io"), ("vss", "io")], outbuf(),
    ["outbuf: clock output buffer of friar-clock, ring ck to clk_out (0.5 pF kit MIM load in the bench).",
     "Four inverters (even: clk_out in phase with ck), taper about x3.2 per stage.",
     "Budgets: input gate <= 10 fF, edges <= 150 ps 10-90 %, duty 45-55 % at 1 GHz, 3.2 mW with load (tt)."])

# ---------------- vcset: set=1 ties vc to a gated 0.85 V poly divider through a transmission gate
VS = dict(Wtn=8, Wtp=16, Wh=8, Lt=14.66, Lb=13.44)
def vcset():
    o = VS
    return [
        p("MPI", "setb", "set", "vdd", 0.84, note="set inverter: minimum, drives two gates"),
        n("MNI", "setb", "set", "vss", 0.42, note="set inverter: minimum"),
        p("MPH", "top", "setb", "vdd", o["Wh"], note="divider header: off when set = 0 (no divider current);\nRon about 0.46 kOhm at 60 uA, counted in the top arm"),
        dict(t="rhp", name="RT", p="top", m="mid", b="vss", L=o["Lt"],
             note="top arm: 15.0 kOhm, with MPH 15.5 kOhm (0.95 V of 1.8 V)"),
        dict(t="rhp", name="RB", p="mid", m="vss", b="vss", L=o["Lb"],
             note="bottom arm: 14.3 kOhm (0.85 V); Thevenin 7.6 kOhm, low enough\nthat 2 uA moves vc by < 20 mV; costs 60 uA while set = 1"),
        n("MTN", "vc", "set", "mid", o["Wtn"], note="switch n: with MTP about 0.6 kOhm at 0.85 V (tt), wide enough\nfor the 20 mV hold at ss; total 8.2 kOhm x 2.02 pF = 17 ns"),
        p("MTP", "vc", "setb", "mid", o["Wtp"], note="switch p: 2x the n; carries most of the pull-down from vdd"),
        cw("cw_setb", "setb", "4f", note="wire load, fan-out 2"),
        cw("cw_mid", "mid", "2f", note="wire load, fan-out 1"),
    ]
cells["vcset"] = ([("vc", "io"), ("set", "in"), ("vdd", "io"), ("vss", "io")], vcset(),
    ["vcset: parks the control voltage vc at 0.85 V while set = 1 (band search, lost reference).",
     "A transmission gate ties vc to a poly divider (0.85/1.8 of vdd); the divider is gated off while set = 0.",
     "Budgets: vc within 0.85 V +- 50 mV in 0.3 us from either rail; 0.85 V +- 20 mV at tt with 2 uA load."])

# ---------------- vcmon: two StrongARM comparators with SR latches, thresholds from a poly divider
VM = dict(Wi=1.0, Li=0.3, Wt=2.0, Wx=1.0, Wr=0.5, Ra=21.67, Rb=20.23, Rc=18.40, Wdc=8, Ldc=8)
def vcmon():
    o = VM
    d = []
    # threshold divider: vdd - Ra - vth_hi - Rb - vth_lo - Rc - vss, Ra:Rb:Rc = 0.65:0.60:0.55
    d += [
        dict(t="rxhp", name="RA", p="vdd", m="vth_hi", b="vss", L=o["Ra"],
             note="divider top: 144 kOhm (0.65 V of 1.8 V); about 4.5 uA through\nthe divider, 8 uW"),
        dict(t="rxhp", name="RB", p="vth_hi", m="vth_lo", b="vss", L=o["Rb"],
             note="divider middle: 133 kOhm (0.60 V)"),
        dict(t="rxhp", name="RC", p="vth_lo", m="vss", b="vss", L=o["Rc"],
             note="divider bottom: 122 kOhm (0.55 V)"),
        n("MCH", "vss", "vth_hi", "vss", o["Wdc"], L=o["Ldc"], note="decoupling of vth_hi, about 0.13 pF (inverted n gate):\nabsorbs the comparator kick on the 92 kOhm node"),
        p("MCL", "vdd", "vth_lo", "vdd", o["Wdc"], L=o["Ldc"], note="decoupling of vth_lo, about 0.13 pF (inverted p gate\nat 0.55 V, n gate would be near threshold)"),
    ]
    # hi: n-input StrongARM (input common mode 1.15 V), evaluates while ck = 1
    d += [
        n("MHT", "th", "ck", "vss", o["Wt"], note="hi tail: switch, 2 um for a fast decision"),
        n("MH1", "xh1", "vc", "th", o["Wi"], L=o["Li"], note="hi input on vc: L = 2x min for matching, W = 1 um\nkeeps the kick on vc small"),
        n("MH2", "xh2", "vth_hi", "th", o["Wi"], L=o["Li"], note="hi input on the 1.15 V tap, equal to MH1"),
        n("MH3", "oh1", "oh2", "xh1", o["Wx"], note="latch n"),
        n("MH4", "oh2", "oh1", "xh2", o["Wx"], note="latch n"),
        p("MH5", "oh1", "oh2", "vdd", o["Wx"], note="latch p"),
        p("MH6", "oh2", "oh1", "vdd", o["Wx"], note="latch p"),
        p("MH7", "oh1", "ck", "vdd", o["Wr"], note="precharge while ck = 0"),
        p("MH8", "oh2", "ck", "vdd", o["Wr"], note="precharge while ck = 0"),
        p("MH9", "xh1", "ck", "vdd", o["Wr"], note="precharge of the input drains:\nno memory between decisions"),
        p("MH10", "xh2", "ck", "vdd", o["Wr"], note="precharge of the input drains"),
        # equal, state-independent loads on oh1/oh2: one inverter each, then a NOR SR latch
        p("MH11", "sh", "oh1", "vdd", 0.84, note="buffer of oh1: the latch behind it would load oh1 and oh2\nunequally, by its state (hysteresis, see Failures)"),
        n("MH12", "sh", "oh1", "vss", 0.42, note="buffer of oh1: sh = 1 when vc > vth_hi"),
        p("MH13", "rh", "oh2", "vdd", 0.84, note="buffer of oh2, equal to the oh1 buffer"),
        n("MH14", "rh", "oh2", "vss", 0.42, note="buffer of oh2: rh = 1 when vc < vth_hi"),
        # NOR SR latch: sh high sets qh = 1, rh high resets; both low (precharge) hold
        n("MH15", "qh", "rh", "vss", 0.42, note="NOR SR latch: qh = nor(rh, qhb)"),
        n("MH16", "qh", "qhb", "vss", 0.42, note="NOR latch"),
        p("MH17", "qh", "rh", "ph1", 1.68, note="NOR latch, series p 4x the n"),
        p("MH18", "ph1", "qhb", "vdd", 1.68, note="NOR latch"),
        n("MH23", "qhb", "sh", "vss", 0.42, note="NOR latch: qhb = nor(sh, qh)"),
        n("MH24", "qhb", "qh", "vss", 0.42, note="NOR latch"),
        p("MH25", "qhb", "sh", "ph2", 1.68, note="NOR latch"),
        p("MH26", "ph2", "qh", "vdd", 1.68, note="NOR latch"),
        p("MH19", "hi", "qhb", "vdd", 1.0, note="output inverter: hi = not qhb = qh"),
        n("MH20", "hi", "qhb", "vss", 0.5, note="output inverter"),
        p("MH21", "qhd", "qh", "vdd", 1.0, note="dummy inverter: equal load on qh and qhb"),
        n("MH22", "qhd", "qh", "vss", 0.5, note="dummy inverter"),
    ]
    # lo: p-input StrongARM (input common mode 0.55 V), evaluates while ck = 1 (ckb = 0)
    d += [
        p("MCKP", "ckb", "ck", "vdd", 1.0, note="clock inverter for the p comparator"),
        n("MCKN", "ckb", "ck", "vss", 0.5, note="clock inverter"),
        p("MLT", "tl", "ckb", "vdd", 2 * o["Wt"], note="lo tail: switch, 2x the n tail for equal speed"),
        p("ML1", "yl1", "vc", "tl", o["Wi"], L=o["Li"], note="lo input on vc: p, 2 um x 0.3 um; kicks vc up\nwhile the n comparator kicks it down"),
        p("ML2", "yl2", "vth_lo", "tl", o["Wi"], L=o["Li"], note="lo input on the 0.55 V tap, equal to ML1"),
        p("ML3", "ol1", "ol2", "yl1", 2 * o["Wx"], note="latch p"),
        p("ML4", "ol2", "ol1", "yl2", 2 * o["Wx"], note="latch p"),
        n("ML5", "ol1", "ol2", "vss", o["Wx"], note="latch n"),
        n("ML6", "ol2", "ol1", "vss", o["Wx"], note="latch n"),
        n("ML7", "ol1", "ckb", "vss", o["Wr"], note="discharge while ck = 0"),
        n("ML8", "ol2", "ckb", "vss", o["Wr"], note="discharge while ck = 0"),
        n("ML9", "yl1", "ckb", "vss", o["Wr"], note="discharge of the input drains"),
        n("ML10", "yl2", "ckb", "vss", o["Wr"], note="discharge of the input drains"),
        # equal, state-independent loads on ol1/ol2: one inverter each, then a NAND SR latch
        p("ML11", "sl", "ol1", "vdd", 0.84, note="buffer of ol1 (equal loads, as for hi):\nsl = 0 when vc < vth_lo"),
        n("ML12", "sl", "ol1", "vss", 0.42, note="buffer of ol1"),
        p("ML13", "rl", "ol2", "vdd", 0.84, note="buffer of ol2, equal to the ol1 buffer"),
        n("ML14", "rl", "ol2", "vss", 0.42, note="buffer of ol2: rl = 0 when vc > vth_lo"),
        # NAND SR latch: sl low sets ql = 1, rl low resets; both high (discharge phase) hold
        p("ML15", "ql", "sl", "vdd", 0.84, note="NAND SR latch: ql = nand(sl, qlb)"),
        p("ML16", "ql", "qlb", "vdd", 0.84, note="NAND latch"),
        n("ML17", "ql", "sl", "nl1", 0.84, note="NAND latch, series n 2x"),
        n("ML18", "nl1", "qlb", "vss", 0.84, note="NAND latch"),
        p("ML23", "qlb", "rl", "vdd", 0.84, note="NAND latch: qlb = nand(rl, ql)"),
        p("ML24", "qlb", "ql", "vdd", 0.84, note="NAND latch"),
        n("ML25", "qlb", "rl", "nl2", 0.84, note="NAND latch"),
        n("ML26", "nl2", "ql", "vss", 0.84, note="NAND latch"),
        p("ML19", "lo", "qlb", "vdd", 1.0, note="output inverter: lo = not qlb = ql"),
        n("ML20", "lo", "qlb", "vss", 0.5, note="output inverter"),
        p("ML21", "qld", "ql", "vdd", 1.0, note="dummy inverter: equal load on ql and qlb"),
        n("ML22", "qld", "ql", "vss", 0.5, note="dummy inverter"),
    ]
    d += [
        cw("cw_ckb", "ckb", "10f", note="wire load, fan-out 5"),
        cw("cw_oh1", "oh1", "2f", note="wire load, fan-out 1"),
        cw("cw_oh2", "oh2", "2f", note="wire load, fan-out 1"),
        cw("cw_ol1", "ol1", "2f", note="wire load, fan-out 1"),
        cw("cw_ol2", "ol2", "2f", note="wire load, fan-out 1"),
        cw("cw_sh", "sh", "2f", note="wire load, fan-out 1"),
        cw("cw_rh", "rh", "2f", note="wire load, fan-out 1"),
        cw("cw_sl", "sl", "2f", note="wire load, fan-out 1"),
        cw("cw_rl", "rl", "2f", note="wire load, fan-out 1"),
        cw("cw_vth_hi", "vth_hi", "2f", note="wire load, fan-out 1"),
        cw("cw_vth_lo", "vth_lo", "2f", note="wire load, fan-out 1"),
    ]
    return d
cells["vcmon"] = ([("vc", "io"), ("ck", "in"), ("hi", "out"), ("lo", "out"), ("vdd", "io"), ("vss", "io")], vcmon(),
    ["vcmon: control-voltage monitor of friar-clock. On each rising edge of ck (31.25 MHz reference)",
     "hi := vc > 1.15 V (n-input StrongARM) and lo := vc < 0.55 V (p-input StrongARM); buffered SR latches hold",
     "the result for the whole period. Thresholds from a poly divider of vdd (13:12:11), about 4.5 uA."])

if __name__ == "__main__":
    which = sys.argv[1:] or list(cells)
    for c in which:
        ports, devs, hdr = cells[c]
        sch(c, ports, devs, hdr, OUT)
        sym(c, ports, OUT)
        print("wrote", c)

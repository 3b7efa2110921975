#!/usr/bin/env python3
"""Writes xschem/ring.sch and xschem/ring.sym (the .sch/.sym are the sources)."""
import sys
P = dict(
    wn=12, wp=24, l=0.2,          # ring inverters
    wps=8, mps=13, wns=4, mns=13, lm=0.5,   # starving mirrors (per stage: finger width x mult)
    wpd=8, wnd=4,                 # bias diodes
    wvi=8, lvi=0.5, rvi=4, rfx=5, # V-to-I and fixed path (xhigh_po lengths, um)
    cs=1.55, wsw=1.0,             # band unit MIM (square side, um) and unit switch width
    cdec=11,                      # decoupling MIM on vp, vn (square side, um)
)
for kv in sys.argv[2:]:
    k, v = kv.split("="); P[k] = float(v)
out = []
def C(sym, x, y, attrs):
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
def lab(x, y, net):
    global nl
    nl += 1
    C("lab_pin.sym", x, y, f"name=l{nl} sig_type=std_logic lab={net}")
def text(x, y, s, size=0.2):
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
nl = 0
def fet(kind, x, y, name, W, L, mult, d, g, s, b, why, nf=1):
    model = kind
    C(f"sky130_fd_pr/{kind}.sym", x, y, f"name={name} W={W} L={L} nf={nf} mult={mult} model={model} spiceprefix=X")
    if kind.startswith("p"):
        lab(x + 20, y + 30, d); lab(x + 20, y - 30, s)
    else:
        lab(x + 20, y - 30, d); lab(x + 20, y + 30, s)
    lab(x - 20, y, g); lab(x + 20, y, b)
    text(x + 60, y - 20, why, 0.18)
def mim(x, y, name, side, mf, top, bot, why):
    C("sky130_fd_pr/cap_mim_m3_1.sym", x, y, f"name={name} model=cap_mim_m3_1 W={side} L={side} MF={mf} spiceprefix=X")
    lab(x, y - 30, top); lab(x, y + 30, bot)
    text(x + 60, y - 20, why, 0.18)
def res(x, y, name, L, p, m, b, why):
    C("sky130_fd_pr/res_xhigh_po_0p35.sym", x, y, f"name={name} L={L} model=res_xhigh_po_0p35 spiceprefix=X mult=1")
    lab(x, y - 30, p); lab(x, y + 30, m); lab(x - 20, y, b)
    text(x + 60, y - 20, why, 0.18)
def cw(x, y, name, net, val, why):
    C("capa.sym", x, y, f"name={name} m=1 value={val} footprint=1206 device=\"ceramic capacitor\"")
    lab(x, y - 30, net); lab(x, y + 30, "vss")
    text(x + 40, y - 10, why, 0.18)

hdr = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
out.append(hdr)
# ports, in the subcircuit's order
ports = [("ipin", "vc"), ("ipin", "band0"), ("ipin", "band1"), ("ipin", "band2"), ("ipin", "band3"),
         ("ipin", "en"), ("opin", "ck"), ("iopin", "vdd"), ("iopin", "vss")]
for i, (t, n) in enumerate(ports):
    C(f"{t}.sym", -400, -600 + 20 * i, f"name=p{i+1} lab={n}")
text(-400, -800, "ring: 3-stage current-starved ring, 4-bit binary MIM band, one buffer to ck", 0.4)
text(-400, -760, "f rises with vc; band code 15 fastest (a band capacitor is in when its bit is 0); en=0 stops the ring, ck=0", 0.25)
text(-400, -730, "Starver current = 13 x (I_fix + I_vc): I_fix ~30 uA (tt) from a poly resistor, so the ring runs at vc = 0; I_vc 0.3..18 uA over vc 0.4..1.2 V from a degenerated lvt V-to-I", 0.25)

# enable inverter
fet("pfet_01v8", 0, -400, "MENP", 1, 0.15, 1, "enb", "en", "vdd", "vdd", "enable inverter: logic, static; minimum L is fine")
fet("nfet_01v8", 0, -300, "MENN", 0.5, 0.15, 1, "enb", "en", "vss", "vss", "enable inverter pull-down")
# bias branch
X = 500
fet("nfet_01v8_lvt", X, -400, "MVI", P["wvi"], P["lvi"], 1, "vp", "vc", "xs", "vss",
    "V-to-I input: lvt so vc=0.45 V already conducts; wide so RVI sets the gain (gm >> 1/RVI); L=0.5 for flicker")
res(X + 20, -300, "RVI", P["rvi"], "xs", "xr", "vss", "degeneration ~29 kOhm (xhigh_po, 4 um): sets Kv (I_vc ~8 uA at 0.85 V) and keeps f(vc) near linear")
fet("nfet_01v8", X, -200, "MVE", 2, 0.15, 1, "xr", "en", "vss", "vss", "en switch of the V-to-I (triode, ~150 Ohm, negligible)")
res(X + 420, -300, "RFX", P["rfx"], "vp", "xf", "vss", "fixed current ~30 uA tt (25 ss, 37 ff) through ~37 kOhm: a resistor, not a MOS, halves the ss/ff spread of I_fix")
fet("nfet_01v8", X + 400, -200, "MFE", 2, 0.15, 1, "xf", "en", "vss", "vss", "en switch of the fixed path")
fet("pfet_01v8_lvt", X + 800, -400, "MPD", P["wpd"], P["lm"], 1, "vp", "vp", "vdd", "vdd",
    "PMOS diode of I_fix+I_vc: lvt keeps vp ~1.1 V so MVI stays saturated up to vc=1.25 V")
fet("pfet_01v8_lvt", X + 800, -250, "MPM", P["wpd"], P["lm"], 1, "vn", "vp", "vdd", "vdd", "1:1 copy of the bias current to the NMOS diode")
fet("nfet_01v8", X + 800, -100, "MND", P["wnd"], P["lm"], 1, "vn", "vn", "vss", "vss", "NMOS diode; L=0.5 as its stage mirrors (flicker, matching)")
fet("pfet_01v8", X + 1200, -400, "MPU", 0.5, 0.15, 1, "vp", "en", "vdd", "vdd", "en=0: vp to vdd, PMOS starvers off")
fet("nfet_01v8", X + 1200, -250, "MNU", 0.5, 0.15, 1, "vn", "enb", "vss", "vss", "en=0: vn to vss, NMOS starvers off")
mim(X + 1600, -400, "CDP", P["cdec"], 1, "vp", "vdd", "~250 fF: holds vp against the stages' gate kicks")
mim(X + 1600, -250, "CDN", P["cdec"], 1, "vn", "vss", "~250 fF: holds vn against the stages' gate kicks")
# stages: input n(i-1) -> output n(i)
nodes = ["n0", "n1", "n2"]
for i in range(3):
    y0 = 300 + 900 * i
    a, yv = nodes[i - 1], nodes[i]
    text(-400, y0 - 120, f"stage {i}: {a} -> {yv}", 0.3)
    fet("pfet_01v8_lvt", 0, y0, f"MPS{i}", P["wps"], P["lm"], int(P["mps"]), f"sp{i}", "vp", "vdd", "vdd",
        "PMOS starver: 13 x MPD, so each stage can draw 13 x (I_fix + I_vc); L=0.5 for its flicker")
    fet("pfet_01v8", 0, y0 + 150, f"MP{i}", P["wp"], P["l"], 1, yv, a, f"sp{i}", "vdd",
        "inverter PMOS: 2 x NMOS width for equal edges; L=0.2 (not 0.3) keeps the fast bands current-limited")
    fet("nfet_01v8", 0, y0 + 300, f"MN{i}", P["wn"], P["l"], 1, yv, a, f"sn{i}", "vss",
        "inverter NMOS: wide enough that the starvers, not it, set the edge")
    fet("nfet_01v8", 0, y0 + 450, f"MNS{i}", P["wns"], P["lm"], int(P["mns"]), f"sn{i}", "vn", "vss", "vss",
        "NMOS starver: 13 x MND; L=0.5 for its flicker")
    cw(-200, y0 + 300, f"cw_{yv}", yv, "5f", "wire load estimate")
    for k in range(4):
        x = 600 + 400 * k
        mim(x, y0 + 150, f"CB{i}{k}", P["cs"], 2 ** k, yv, f"x{i}{k}",
            f"band bit {k}: {2**k} unit(s) of ~{2*(P['cs']+0.15)**2:.1f} fF; unit sets the band range (b15/b0 ~2.2 at tt, 0.85 V)")
        fet("nfet_01v8", x - 20, y0 + 330, f"MSW{i}{k}", P["wsw"], 0.15, 2 ** k, f"x{i}{k}", f"bb{k}", "vss", "vss",
            "switch, one 1 um finger per unit: R_on x C ~ 3 ps; small drain keeps the residual C small when off")
# bit inverters (cap in when bit = 0: switch gate bb = NOT band)
for k in range(4):
    x = 600 + 400 * k
    fet("pfet_01v8", x, 3100, f"MBP{k}", 1, 0.15, 1, f"bb{k}", f"band{k}", "vdd", "vdd", "bit inverter: static logic")
    fet("nfet_01v8", x, 3250, f"MBN{k}", 0.5, 0.15, 1, f"bb{k}", f"band{k}", "vss", "vss", "bit inverter")
# output buffer and power-down pull-up
fet("pfet_01v8", 0, 3100, "MBUFP", 4, 0.15, 1, "ck", "n2", "vdd", "vdd",
    "buffer: drives 15 fF + the dividers and outbuf; small so n2 is not loaded much")
fet("nfet_01v8", 0, 3250, "MBUFN", 2, 0.15, 1, "ck", "n2", "vss", "vss", "buffer NMOS")
fet("pfet_01v8", -400, 3100, "MOFF", 0.5, 0.15, 1, "n2", "en", "vdd", "vdd", "en=0: n2 high so ck=0 while stopped")
cw(200, 3250, "cw_ck", "ck", "15f", "wire load to dividers and buffer")
open(sys.argv[1], "w").write("\n".join(out) + "\n")

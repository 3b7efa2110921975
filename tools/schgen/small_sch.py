#!/usr/bin/env python3
"""Writes xschem .sch/.sym for the misc cells from compact device lists."""
import sys, os

KIT = "sky130_fd_pr/"
MOS = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt"}

def esc(t):
    return t.replace("{", "(").replace("}", ")")

def sch(cell, ports, devs, header, outdir):
    L = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    # header text block
    for i, line in enumerate(header):
        L.append("T {%s} -400 %d 0 0 0.3 0.3 {}" % (esc(line), -560 + 30 * i))
    # ports
    for i, (p, d) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[d]
        L.append("C {%s} -360 %d 0 0 {name=p%d lab=%s}" % (sym, -300 + 30 * i, i + 1, p))
    ncol = 4
    k = 0
    for dv in devs:
        col, row = k % ncol, k // ncol
        k += 1
        x, y = 100 + col * 420, -200 + row * 260
        nm = dv["name"]; note = dv.get("note", "")
        lab = []
        if dv["t"] in MOS:
            model = MOS[dv["t"]]
            attrs = "name=%s W=%s L=%s nf=%s mult=%s model=%s spiceprefix=X" % (
                nm, dv["W"], dv["L"], dv.get("nf", 1), dv.get("mult", 1), model)
            L.append("C {%s%s.sym} %d %d 0 0 {%s}" % (KIT, model, x, y, attrs))
            if dv["t"] in ("n", "nl"):
                lab += [(x + 20, y - 30, dv["d"]), (x + 20, y + 30, dv["s"])]
            else:
                lab += [(x + 20, y - 30, dv["s"]), (x + 20, y + 30, dv["d"])]
            lab += [(x - 20, y, dv["g"]), (x + 20, y, dv["b"])]
        elif dv["t"] == "mim":
            attrs = "name=%s model=cap_mim_m3_1 W=%s L=%s MF=%s spiceprefix=X" % (nm, dv["W"], dv["L"], dv.get("MF", 1))
            L.append("C {%scap_mim_m3_1.sym} %d %d 0 0 {%s}" % (KIT, x, y, attrs))
            lab += [(x, y - 30, dv["c0"]), (x, y + 30, dv["c1"])]
        elif dv["t"] in ("rhp", "rxhp"):
            model = {"rhp": "res_high_po_0p35", "rxhp": "res_xhigh_po_0p35"}[dv["t"]]
            attrs = "name=%s L=%s model=%s spiceprefix=X mult=%s" % (nm, dv["L"], model, dv.get("mult", 1))
            L.append("C {%s%s.sym} %d %d 0 0 {%s}" % (KIT, model, x, y, attrs))
            lab += [(x, y - 30, dv["p"]), (x, y + 30, dv["m"]), (x - 20, y, dv["b"])]
        elif dv["t"] == "cw":
            attrs = "name=%s value=%s m=1" % (nm, dv["value"])
            L.append("C {capa.sym} %d %d 0 0 {%s}" % (x, y, attrs))
            lab += [(x, y - 30, dv["p"]), (x, y + 30, dv["m"])]
        for j, (lx, ly, net) in enumerate(lab):
            L.append("C {lab_pin.sym} %d %d 0 0 {name=l_%s_%d lab=%s}" % (lx, ly, nm, j, net))
        if note:
            for j, line in enumerate(note.split("\n")):
                L.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (esc(line), x - 60, y + 70 + 18 * j))
    open(os.path.join(outdir, cell + ".sch"), "w").write("\n".join(L) + "\n")

def sym(cell, ports, outdir):
    ins = [p for p, d in ports if d == "in" or (d == "io" and p not in ("vdd", "vss"))]
    outs = [p for p, d in ports if d == "out"]
    ios = [p for p, d in ports if d == "io" and p in ("vdd", "vss")]
    h = 20 * max(len(ins), len(outs), 1) + 20
    L = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
         "L 4 -60 -%d 60 -%d {}" % (h, h), "L 4 60 -%d 60 %d {}" % (h, h),
         "L 4 60 %d -60 %d {}" % (h, h), "L 4 -60 %d -60 -%d {}" % (h, h)]
    pos = {}
    for i, p in enumerate(ins):
        pos[p] = (-80, -h + 20 + 20 * i, "in")
    for i, p in enumerate(outs):
        pos[p] = (80, -h + 20 + 20 * i, "out")
    for p in ios:
        pos[p] = (0, -h - 20 if p == "vdd" else h + 20, "inout")
    iodir = dict(ports)
    for p in ins:
        if iodir[p] == "io":
            pos[p] = (pos[p][0], pos[p][1], "inout")
    for p, d in ports:  # pin order = port order
        x, y, dr = pos[p]
        L.append("B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, p, dr))
        if x < 0:
            L.append("L 4 -80 %d -60 %d {}" % (y, y)); L.append("T {%s} -55 %d 0 0 0.2 0.2 {}" % (p, y - 4))
        elif x > 0:
            L.append("L 4 60 %d 80 %d {}" % (y, y)); L.append("T {%s} 55 %d 0 1 0.2 0.2 {}" % (p, y - 4))
        else:
            yy = -h if y < 0 else h
            L.append("L 4 %d %d %d %d {}" % (x, y, x, yy)); L.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (p, x + 4, yy + (2 if y < 0 else -16)))
    L.append("T {@symname} -50 -8 0 0 0.2 0.2 {}")
    L.append("T {@name} -50 8 0 0 0.2 0.2 {}")
    open(os.path.join(outdir, cell + ".sym"), "w").write("\n".join(L) + "\n")

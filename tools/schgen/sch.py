#!/usr/bin/env python3
"""Writer of xschem leaf schematics from a device list."""
import sys

HDR = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

MOS_PINS = {  # offsets for rotation 0
    "n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "p": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}


def esc(t):
    return t.replace("{", "(").replace("}", ")")


class Sch:
    def __init__(self, cell, ports, title):
        self.cell, self.ports, self.title = cell, ports, title
        self.lines = []
        self.n = 0
        self.slot = 0

    def _pos(self, cols=6, dx=420, dy=260):
        c, r = self.slot % cols, self.slot // cols
        self.slot += 1
        return 200 + c * dx, 100 + r * dy

    def _lab(self, x, y, net, right):
        self.n += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.n} lab={net}}}")

    def text(self, x, y, t, size=0.2):
        self.lines.append(f"T {{{esc(t)}}} {x} {y} 0 0 {size} {size} {{}}")

    def heading(self, t):
        # start a new row with a section heading
        if self.slot % 6:
            self.slot += 6 - self.slot % 6
        x, y = 200, 100 + (self.slot // 6) * 260 - 90
        self.text(x - 60, y, t, 0.3)

    def mos(self, name, model, W, L, d, g, s, b, why, m=1):
        x, y = self._pos()
        kind = "p" if model.startswith("pfet") else "n"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} nf=1 mult={m} "
            f"model={model} spiceprefix=X}}")
        nets = {"D": d, "G": g, "S": s, "B": b}
        for pin, (ox, oy) in MOS_PINS[kind].items():
            self._lab(x + ox, y + oy, nets[pin], ox > 0)
        self.text(x - 60, y + 50, f"{name}: {why}")

    def res(self, name, model, L, p, mnet, b, why, m=1):
        x, y = self._pos()
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} model={model} "
            f"spiceprefix=X mult={m}}}")
        self._lab(x, y - 30, p, True)
        self._lab(x, y + 30, mnet, True)
        self._lab(x - 20, y, b, False)
        self.text(x - 60, y + 50, f"{name}: {why}")

    def mim(self, name, W, L, c0, c1, why):
        x, y = self._pos()
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={W} L={L} MF=1 spiceprefix=X}}")
        self._lab(x, y - 30, c0, True)
        self._lab(x, y + 30, c1, True)
        self.text(x - 60, y + 50, f"{name}: {why}")

    def cw(self, name, value, p, why):
        x, y = self._pos()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self._lab(x, y - 30, p, True)
        self._lab(x, y + 30, "vss", True)
        self.text(x - 60, y + 50, f"{name}: {why}")

    def write(self, root):
        out = [HDR.rstrip("\n")]
        y0 = -60 - 30 * (len(self.title) + len(self.ports))
        for i, t in enumerate(self.title):
            self.text(-400, y0 + 30 * i, t, 0.3)
        py = y0 + 30 * len(self.title) + 20
        for i, (pn, kind) in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[kind]
            out.append(f"C {{{sym}}} -360 {py + 30 * i} 0 0 {{name=p{i + 1} lab={pn}}}")
        out += self.lines
        with open(f"{root}/xschem/{self.cell}.sch", "w") as f:
            f.write("\n".join(out) + "\n")
        self.write_sym(root)

    def write_sym(self, root):
        ins = [p for p in self.ports if p[0] not in ("vdd", "vss")]
        h = max(60, 20 * (len(ins) + 1))
        s = [HDR.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}').rstrip("\n")]
        s += [f"L 4 -60 {-h} 60 {-h} {{}}", f"L 4 60 {-h} 60 {h} {{}}",
              f"L 4 60 {h} -60 {h} {{}}", f"L 4 -60 {h} -60 {-h} {{}}"]
        yl = -h + 20
        yr = -h + 20
        for pn, kind in self.ports:
            if pn == "vdd":
                s += [f"B 5 -2.5 {-h - 22.5} 2.5 {-h - 17.5} {{name=vdd dir=inout}}",
                      f"L 4 0 {-h - 20} 0 {-h} {{}}", f"T {{vdd}} 4 {-h + 2} 0 0 0.2 0.2 {{}}"]
            elif pn == "vss":
                s += [f"B 5 -2.5 {h + 17.5} 2.5 {h + 22.5} {{name=vss dir=inout}}",
                      f"L 4 0 {h + 20} 0 {h} {{}}", f"T {{vss}} 4 {h - 16} 0 0 0.2 0.2 {{}}"]
            elif kind == "in":
                s += [f"B 5 -82.5 {yl - 2.5} -77.5 {yl + 2.5} {{name={pn} dir=in}}",
                      f"L 4 -80 {yl} -60 {yl} {{}}", f"T {{{pn}}} -55 {yl - 4} 0 0 0.2 0.2 {{}}"]
                yl += 20
            else:
                s += [f"B 5 77.5 {yr - 2.5} 82.5 {yr + 2.5} {{name={pn} dir={kind}}}",
                      f"L 4 60 {yr} 80 {yr} {{}}", f"T {{{pn}}} 55 {yr - 4} 0 1 0.2 0.2 {{}}"]
                yr += 20
        s += ["T {@symname} -30 -8 0 0 0.2 0.2 {}", "T {@name} -30 8 0 0 0.2 0.2 {}"]
        with open(f"{root}/xschem/{self.cell}.sym", "w") as f:
            f.write("\n".join(s) + "\n")

#!/usr/bin/env python3
# ---- plot_layout.py  the drawn cell as a PNG with legend and scale ----
import argparse
import os
import subprocess
import sys

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch, Rectangle

# sky130 GDS layers, lowest first
LAYERS = [
    ((64, 20), "n-well",     "#c8c8ff", 0.35),
    ((65, 20), "diffusion",  "#3cb043", 0.6),
    ((66, 20), "poly",       "#d62728", 0.6),
    ((67, 20), "li",         "#8c564b", 0.45),
    ((68, 20), "metal1",     "#1f77b4", 0.35),
    ((69, 20), "metal2",     "#e377c2", 0.35),
    ((70, 20), "metal3",     "#bcbd22", 0.25),
    ((89, 44), "MIM",        "#17becf", 0.25),
    ((71, 20), "metal4",     "#9467bd", 0.2),
]

# parts of the cell and their names on the plot
BLOCKS = {
    "cp_ssc_dacn": "reference mirror, NMOS DAC",
    "cp_ssc_dacp": "PMOS DAC",
    "cp_ssc_sw":   "switches, phase generator, Cx",
    "cp_ssc_pump": "charge pump",
    "cp_ssc_amp":  "replica amplifier",
}


def run_name(gds):
    rev = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if rev.returncode != 0:
        sys.exit("plot_layout: not in a git checkout, so the run cannot be named")
    return f"{os.path.relpath(gds)} of commit {rev.stdout.strip()}"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--cell", default="cp_ssc")
    args = ap.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")
    dbu = layout.dbu
    box = top.dbbox()

    fig, ax = plt.subplots(figsize=(6.4, 6.4 * box.height() / box.width() + 0.9), dpi=110)
    legend = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polys = []
        for poly in region.each():
            pts = [(p.x * dbu, p.y * dbu) for p in poly.to_simple_polygon().each_point()]
            polys.append(pts)
        if not polys:
            continue
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
        legend.append(Patch(facecolor=colour, alpha=min(1.0, alpha + 0.3), label=name))

    # the parts' outlines and names
    for inst in top.each_inst():
        name = inst.cell.name
        if name not in BLOCKS:
            continue
        b = inst.dbbox()
        ax.add_patch(Rectangle((b.left, b.bottom), b.width(), b.height(), fill=False, lw=0.8, ls="--", ec="k"))
        ax.text(b.left + 1.5, b.top - 0.6, BLOCKS[name], fontsize=7, va="top",
                bbox=dict(facecolor="white", alpha=0.75, lw=0, pad=1))

    # 10 um scale bar under the cell
    ax.plot([box.left, box.left + 10], [box.bottom - 2.5] * 2, "k-", lw=2)
    ax.text(box.left + 5, box.bottom - 3.2, "10 um", ha="center", va="top", fontsize=7)

    ax.set_xlim(box.left - 1, box.right + 1)
    ax.set_ylim(box.bottom - 6, box.top + 1)
    ax.set_aspect("equal")
    ax.axis("off")
    ax.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    ax.set_title(f"{args.cell}: {box.width():.1f} x {box.height():.1f} um = {box.width() * box.height():,.0f} um2",
                 fontsize=9)
    fig.text(0.01, 0.005, f"from {run_name(args.gds)}", fontsize=6, color="0.3")
    fig.savefig(args.png, bbox_inches="tight")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draw a GDS cell as a small PNG with KLayout's own renderer (all levels, sky130 layers).

usage: $PYTHON_EXE tools/plot_layout.py GDS PNG [x0 y0 x1 y1]   (an optional window in um)
"""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer/datatype and a colour for each, lowest first
LAYERS = [("64/20", "nwell", 0xc8c8ff), ("65/20", "diff", 0x3cb043), ("65/44", "tap", 0x2e8b57),
          ("66/20", "poly", 0xd62728), ("67/20", "li", 0x8c564b), ("68/20", "met1", 0x1f77b4),
          ("69/20", "met2", 0xe377c2), ("70/20", "met3", 0xbcbd22), ("89/44", "capm", 0x17becf),
          ("71/20", "met4", 0x9467bd)]


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for source, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = source
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    if len(sys.argv) >= 7:
        x0, y0, x1, y1 = (float(v) for v in sys.argv[3:7])
        view.zoom_box(db.DBox(x0, y0, x1, y1))
        size = (1200, int(1200 * (y1 - y0) / (x1 - x0)))
    else:
        view.zoom_fit()
        box = view.active_cellview().cell.dbbox()
        size = (400, int(400 * box.height() / box.width()))
    view.save_image(png, *size)


if __name__ == "__main__":
    main()

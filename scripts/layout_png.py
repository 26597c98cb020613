"""Render a GDS to a PNG with the kit's layer colours.

Usage: python3 scripts/layout_png.py LAYOUT.gds OUT.png [WIDTH_PX [X1 Y1 X2 Y2]]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=900, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    layout = view.cellview(0).layout()
    box = db.DBox(*window) if window else layout.top_cell().dbbox().enlarged(1, 1)
    view.zoom_box(box)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds, png = sys.argv[1:3]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    window = [float(value) for value in sys.argv[4:8]] if len(sys.argv) > 7 else None
    render(gds, png, width, window)

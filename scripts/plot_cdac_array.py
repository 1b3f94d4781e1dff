#!/usr/bin/env python3
"""Render build/layout/cdac_array.gds to doc/plots/cdac_array.png.

Run as `klayout -zz -r scripts/plot_cdac_array.py` (make plot-layout), or with
a Python that has the klayout module. Only the metal, MIM and device layers
are shown, in fixed colours, so the picture reads without a layer file.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.environ.get("LAYOUT_GDS", os.path.join(ROOT, "build", "layout", "cdac_array.gds"))
PNG = os.environ.get("LAYOUT_PNG", os.path.join(ROOT, "doc", "plots", "cdac_array.png"))

# (layer, datatype, name, fill colour, stipple index)
LAYERS = [
    (65, 20, "diff", 0x40a040, 0),
    (66, 20, "poly", 0xd04040, 0),
    (67, 20, "li", 0x9060c0, 5),
    (68, 20, "met1", 0x4060ff, 5),
    (69, 20, "met2", 0x40c0c0, 5),
    (70, 20, "met3", 0xc0a040, 5),
    (89, 44, "capm", 0xe08020, 1),
    (71, 20, "met4", 0x3050a0, 9),
]


def main():
    if not os.path.exists(GDS):
        print(f"no {GDS}: run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, True)
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 900, 1400)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

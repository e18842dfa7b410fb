#!/usr/bin/env python3
"""Draws a GDS file as a small PNG with the kit's KLayout layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 800, 600


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    layout, picture = Path(sys.argv[1]), Path(sys.argv[2])
    if not layout.exists():
        sys.exit(f"picture: no {layout}; run make layout first")
    colours = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(layout), True)
    view.load_layer_props(str(colours))

    # solid, half-transparent fills read better than the kit's stipples at this size
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current().dup()
        props.dither_pattern = 1
        props.transparent = True
        view.set_layer_properties(layer, props)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(picture), WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()

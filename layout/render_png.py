#!/usr/bin/env python3
# ----------------------------------------------------------------------
# render_png.py: picture of a drawn layout for the datasheet
# ----------------------------------------------------------------------
"""Render a GDS to a PNG with KLayout's layer colours, without a display.
Layers named as LAYER/DATATYPE after the width are left out, so that a
shield does not hide the circuit under it.

Usage: render_png.py LAYOUT.gds LAYERS.lyp OUT.png [WIDTH [LAYER/DATATYPE ...]]
"""
import sys

import klayout.lay as lay


def main() -> int:
    if len(sys.argv) < 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    gds, layers, out = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 1200
    hidden = set(sys.argv[5:])

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()

    shown = view.begin_layers()
    while not shown.at_end():
        props = shown.current()
        if f"{props.source_layer}/{props.source_datatype}" in hidden:
            changed = props.dup()
            changed.visible = False
            view.set_layer_properties(shown, changed)
        shown.next()

    # Keep the aspect of the drawn cell, with a small margin
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(out, width, height, 0, 2, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())

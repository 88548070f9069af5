#!/usr/bin/env python3
# ----------------------------------------------------------------------
# render_png.py: picture of the drawn array for the datasheet
# ----------------------------------------------------------------------
"""Render a GDS to a PNG with KLayout's layer colours, without a display.

Usage: render_png.py LAYOUT.gds LAYERS.lyp OUT.png [WIDTH]
"""
import sys

import klayout.lay as lay


def main() -> int:
    if len(sys.argv) not in (4, 5):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    gds, layers, out = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) == 5 else 1200

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()

    # Keep the aspect of the drawn cell, with a small margin
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(out, width, height, 0, 2, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())

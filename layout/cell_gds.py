#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cell_gds.py: one cell of a GDS, with its subcells, as a GDS
# ----------------------------------------------------------------------
"""Magic writes the kit's RPM implant only in the first GDS of a session,
so the macro script writes the integrator view alone and the macro is
taken out of it here.

Usage: cell_gds.py IN.gds CELL OUT.gds
"""
import sys

import klayout.db as db


def main() -> int:
    if len(sys.argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, name, out = sys.argv[1:4]
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(name):
        print(f"cell_gds.py: no cell {name} in {source}", file=sys.stderr)
        return 1
    options = db.SaveLayoutOptions()
    options.select_cell(layout.cell(name).cell_index())
    layout.write(out, options)
    return 0


if __name__ == "__main__":
    sys.exit(main())

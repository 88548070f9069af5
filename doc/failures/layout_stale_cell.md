# Array layout drawn over the previous build

A rebuild of the array layout in a folder that still held the last build
gave Magic DRC errors on the n-tap contacts (licon.7) that the script does
not draw. The tap contacts were wider than the ones painted.

Cause: `load alcent_cell` reads alcent_cell.mag when it exists, and the
script then paints over the old cell, so shapes of an earlier version of
the script stay in the new layout.

Fix: `make layout` empties build/layout before Magic runs, so every build
starts from new cells.

# The integrator view lost the resistor implant

With the integrator view alcent listed as a second cell, LVS of alcent
failed: the seven divider units and the bias resistor were extracted as
res_generic_po, where the schematic has res_high_po. alcent_core, written
first in the same Magic session, matched.

Cause: Magic makes the RPM implant (86/20) of the res_high_po cells with a
bloat-all rule, and only the first `gds write` of a session wrote it. The
second GDS held every cell but no RPM shape, which turns the high-value poly
into generic poly. Swapping the two writes moved the fault to the other
file.

Fix: the macro script writes only alcent.gds, which holds alcent_core as a
subcell, and `layout/cell_gds.py` copies the alcent_core tree out of it
with KLayout. Both files have their RPM shapes, and both cells match.

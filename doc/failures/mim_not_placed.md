# Op-amp capacitor missing from the drawn cell

The first LVS run of the drawn input cell found no cap_mim_m3_1 in the
layout, and the op-amp output net lacked the capacitor's top plate.

Cause: the MIM generator left Magic's box in the newly generated cell.
`getcell` then refused to place the instance ("The box is in cell ..."),
which Magic reports as a message and not as a Tcl error, so the script
went on without the capacitor.

Fix: the box is set after the generated cell exists and just before
`getcell`, and the script stops with an error when an instance it placed
is missing. LVS checks the capacitor from then on, with its top plate on
the op-amp output.

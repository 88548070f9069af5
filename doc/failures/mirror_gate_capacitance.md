# 1:5 mirror gate above 0.1 pF

With a unit of 7 um2 the gate node of the 1:5 PMOS mirror measured 0.12 pF
at 1 nA, against the 0.1 pF that the step time budget allows for the charge
that a cell going dark must shed.

Cause: six gates of 7 um2 each, in moderate inversion at 1 nA.

Fix: unit of W = 1 um, L = 6 um. The node measures 97 to 103 fF at 1 nA
over the three corners, from a block run of the follower on the schematic.
The ss corner stays 3 fF over the budget. The step_time row, which the
budget protects, is met with a wide margin at every corner.

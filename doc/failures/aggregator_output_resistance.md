# Aggregator mirror drain error at the fast hot corner

A two-device NMOS mirror at W = 10 um, L = 20 um had an output resistance of
about 8.6 V in Early voltage, so the difference between outa (the diode,
0.30 to 0.42 V) and outb (near Vout, 355 to 445 mV) moved the centroid by
about 0.6 mV at ff, 70 C, against 0.2 mV in the error budget.

Cause: the kit's nfet_01v8 has no model bin above L = 20 um, so the device
could not be lengthened further.

Fix: each side of the aggregator is a self-cascode, a W = 12 um, L = 20 um
lower device under a W = 24 um, L = 1 um upper device with the same gate.
The drain-difference error is 0.03 to 0.05 mV over the corners, from block
runs of the aggregator alone on the schematic.

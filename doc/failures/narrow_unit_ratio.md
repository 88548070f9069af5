# A current copy between two widths was 27 times short

A pull-up assist tried for the cell that goes bright copied its diode
(a PMOS of W = 0.42 um) with one PMOS of W = 8.4 um, meant as 20 times.
A DC sweep of the assist alone gave 140 pA where about 4 nA was expected.

Cause: the narrow and the wide pfet_01v8 differ in threshold by about
0.1 V, which at a few hundred picoamperes is a factor of 27.

Fix: every copy in the assist and the clamp line is made of repeated
units of one size (1/1 um PMOS, 1/4 um NMOS). The pull-up was not kept
for other reasons (see the wrong-way swing note).

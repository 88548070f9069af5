# The charge return was sized on estimated wiring

C2, the capacitor that returns the charge of outa to outb, was first set
to 22.5 um from step runs with the schematic array and 75 fF of estimated
wiring on outa. On the extracted array every step up moved Vout 2.9 to
7.4 mV the wrong way at tt_27C_1v80, growing toward position 7.

Cause: the drawn buses put 133 fF on outa, and the cancellation follows
outa's capacitance, so C2 was a fifth too small.

Fix: C2 was swept on the extraction of the drawn array (a step deck
outside the project, three corners) and set to 25.5 um, where the steps up
and down moved about equally. A larger C2 moves the error to the steps
down. With the aggregator cascodes in, C2 was swept again with the
tracking bench (`doc/failures/aggregator_drain_offset.md`) and stays at
25.5 um; the remaining wrong-way move is listed in `signoff/pending`.

# Driving the mirror gate moved Vout 0.16 mV at every position

With the aggregator's mirror gate driven from outa, the centroid error at
typical without mismatch rose from 0.72 to 0.86 mV. The centroid bench at
tt_27C_1v80 (`signoff sim signoff/alcent.toml centroid --samples 0`) on the
commits before and after that change gave deviations of -0.72 to +0.69 mV
and -0.56 to +0.86 mV: the same curve moved up by 0.16 mV at every
position.

Cause: the driver puts outa one low-VT Vgs above the mirror gate, at
0.73 V, while outb sits at Vout, 0.36 to 0.44 V. Each side is a
self-cascode whose lower device has only about 75 mV across it, so it still
feels the upper drain: midb sat 1.7 mV below mida, and the B side sank
0.23 percent less than line A carried (aggregator alone with 2.65 nA into
outa and outb held at 0.4 V). Lifting the pair's A drains by 0.33 V on the
extracted array alone moved Vout by only 0.03 mV, so the pair was not the
cause.

Fix: cascodes M8 and M9 (W/L 12/0.5) hold both upper drains at vcas less a
Vgs, about 0.27 V at tt, 0.32 V at ss and 0.21 V at ff. vcas is a low-VT
diode on the mirror gate fed by a 1:38 copy of the driver's load, about
0.5 nA. The ratio error fell to 0.004 percent at tt and stays under
0.06 percent at every corner with line currents of 2.65 and 26.5 nA and
outb from 0.34 to 0.46 V.

Result: the centroid error at typical without mismatch is 0.726 mV again,
and the worst of 20 draws a corner is 2.24 mV (centroid at the three
corners). The cascodes changed the charge balance of a step, so C2 was swept
again on the extracted array. `make step-deck` (steps 6 to 7, 7 to 6 and
6 to 5) favoured 26.5 um, but the tracking bench, which steps over every
input, gave its worst wrong-way move over the three corners as 9.02 mV at
26.5 um, 7.37 mV at 25.5 um and 7.40 mV at 24.5 um (tracking runs at
tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98 for each value), so C2 stays at
25.5 um. Without the cascodes the same bench gave 5.83 mV, so the cascodes
buy 0.14 mV of static error at the cost of 1.5 mV on a row that is open in
either case.

# The driven mirror gate rang at 8 degrees

The first driven aggregator, a low-VT follower from outa into the mirror
gates with a diode load of about twice line A, gave the mirror gate loop
8.5 degrees with one input at 1 nA and none with a 10 nA spot
(output_loop at tt_27C_1v80, schematic). A step showed outa ringing near
30 kHz.

Cause: outa carried only about 0.2 pF, so the loop crossed near 26 kHz,
where the 1.9 pF of mirror gates and the self-cascode's inner node (the
long lower device in triode puts about 0.4 pF of its channel on mida) add
two poles of their own. A fourfold driver current alone reached only
16 to 23 degrees.

Fix: 0.5 pF (C3) on outa and a driver load of about four times line A.
The loop now crosses near 10 kHz with 51.4 degrees at worst over the
corners and both light levels. The larger outa would move more charge
through the mirror, which the charge return C2 is sized to cancel.

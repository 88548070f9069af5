# Divider end taps left open by shorted dummies

Once the end dummies of alcent_divider had both terminals on lo and on hi,
nothing joined p1 to lo or p7 to hi. A schematic run of the centroid bench
at tt then read every position 323 to 410 mV from its ideal.

Cause: a SPICE subcircuit cannot join two of its ports without an element.
xschem gives two labels on one wire a single net name, so the second port
is written in the subcircuit line and connected to nothing.

Fix: a metal1 strap of 2 um by 0.5 um joins p1 to lo and p7 to hi. It is
drawn under the kit's metal1 resistor marker and is res_generic_m1 in the
schematic, so that simulation and LVS see the same tie. The centroid
figures are unchanged (0.7303 mV at tt without mismatch).

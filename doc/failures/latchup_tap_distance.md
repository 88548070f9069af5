# PMOS diffusion too far from an n-tap

Magic's full rules failed the first drawn cell on LU.3 (p-diffusion within
15 um of an n-tap) at 30 places: the pair fingers, whose only tap was the
strip under the vdd bus up to 60 um away, the follower mirror units and
the op-amp load.

Cause: the devices are generated without guard rings, and the cell had one
n-tap strip for each well.

Fix: tap columns on both sides of the pair well and one between the lower
and cascode fingers, a tap row above the op-amp load and a tap column
beside the mirror. The column between the fingers is joined on li only,
because the metal1 straps from the lower drains to the cascode sources
cross it.

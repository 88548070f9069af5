# Bias stand-in with mult but no m

A scratch bias diode for the op-amp tail was written with `mult=32` alone on
a kit device. Each op-amp tail then carried 0.96 nA instead of 31 pA.

Cause: in the kit's models `mult` scales only the mismatch term, and `m`
multiplies the device.

Fix: kit devices give both, as xschem's sky130 symbols write them. Copies
made this way share one mismatch draw, so matched devices that must differ
are separate instances.

# The turned detector's gate-side route failed a MIM spacing rule

The detector pair was turned so that its input gate is contacted from the
south end, away from the drain's exit, and the trip switch M22 was moved
over the pair. The first route from M22's gate-side tap to the op-amp's
output ran on metal3 and failed DRC against the bottom plate of the cell's
MIM capacitor, which sits above it.

Cause: the MIM's bottom plate is metal3, and the route passed within the
metal3 spacing of it.

Fix: the route jogs on metal2 at x = 32.15 um and runs on metal1 at
y = 103.2 um to the output line.

Result: DRC and LVS are clean in `signoff run signoff/alcent_array.toml` on
this revision. Trip couples 0.164 fF into sense and 0.128 fF into the gate
net in every cell (`signoff extract`), against 0.522 and 0.492 fF before and
0.1 fF asked for. Most of what is left is the drain strip of the pair
running the length of its gate, and M22 itself, whose gate is trip and
whose drain is the gate net.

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
this revision. With the turn, trip coupled 0.164 fF into sense and 0.128 fF
into the gate net in every cell (`signoff extract`), against 0.522 and
0.492 fF before. The pair's contacts now cover a centred quarter of its
width, which gives 0.090 fF into sense and 0.123 fF into the gate net,
against 0.1 fF asked for. About 0.065 fF of what is left is M22 itself,
whose gate is trip and whose drain and well are the gate net.

Moving the trip track to x = 36.6 um to clear the switch's well broke LVS,
because its metal1 then touched the strips of the PMOS column; 36.4 um is
the most that fits, and the track stays at 36.3 um.

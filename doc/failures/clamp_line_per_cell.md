# A floor in each cell, in place of the clamp line, slowed the dim steps

The assists share one clamp line, so a cell that trips puts charge into a
line that the other cells use, and a dark cell whose trip point sits under
its settled input can stay tripped at balance. A floor for each cell was
tried in its place.

Tried: the clamp block kept only a PMOS diode on two nbias units (62 pA),
whose gate became the shared line, sensed only. Each assist gained a PMOS
source of the same size (62 pA) into a local node held by follower
replicas (0.42/10, sources on vpd), which the trip switch joins to the
gate. With 8 replicas the floor sits where a follower carries 0.8 times
the dark current, with 12 at 0.5 times. Both were patched into the
generated netlists of a copy of the revision before this one, and the step
bench ran with every block on the schematic (`signoff sim
signoff/alcent.toml steps --corner tt_27C_1v80 --schematic`).

| Change | dim_settle_time (us) | inplace_settle_time (us) | steps_excursion (mV) | steps_overshoot (mV) |
|---|---|---|---|---|
| none (clamp line) | 2098 | 185.6 | 7.73 | 7.64 |
| floor in each cell, 8 replicas | 2597 | 187.5 | 15.18 | 7.43 |
| floor in each cell, 12 replicas | 2745 | 188.4 | 15.06 | 7.27 |

Both doubled the wrong-way move of the brightening of input 4 in place, and
slowed its dimming by 0.5 to 0.65 ms. The waveforms of these runs were not
read, so the cause is not known.

Result: the clamp line stays on this revision. The stuck case stays listed
with the two-way assist in `signoff/pending`.

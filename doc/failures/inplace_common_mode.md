# A tenfold brightening in place moved Vout by 10 mV

The step bench (benches/steps.sp at tt_27C_1v80, on this revision) brightens
the spot on input 4 from 100 pA to 1 nA in place. The ideal Vout stays at
400 mV, but Vout rose 9.9 mV at 80 us, fell 4.2 mV below its final value
at 150 us, and took 195 us to stay within 1 mV. Brightening input 1 in
place moved Vout 3.8 mV the wrong way first.

Cause: the total pair current rises sixfold, so the mirror gate must rise
about 72 mV and outa about 150 mV (the driver's current and Vgs scale with
the light too). The nodes that the bench writes (steps_nodes.txt) show outa
at 0.571, 0.592, 0.633 and 0.719 V at 0, 60, 80 and 150 us after the step,
while the charge-return drive lift moves up by 4 mV first and only falls
from 60 us on (1.110, 1.114, 1.089 and 1.024 V). The charge that outa takes
from line A is missing from the B side before C2 returns it, so outb rises
10 mV ahead of the mirror, and C2 then returns a little too much. The same
common-mode response is the wrong-way move of a step between adjacent
inputs, where the total current dips.

Tried, in a copy of the step bench with only the input 4 steps (not
committed, so not a recorded attempt): an ideal 5 nA floor on the driver's
current, so that lift moves within a few microseconds at dim light, with C2
and C3 swept. The best pair, C2 at 22 um and C3 at 8 um, moved Vout 2.1 mV,
but 4 um either way on C2 gave 8.5 to 4.6 mV, so the balance would not
hold over corners.

Fix: none on this revision. The charge return has to act as outa moves,
not after the driver's current has changed, or outa must swing less with
the total current. The rows steps_excursion, steps_overshoot and
inplace_settle_time stay open in `signoff/pending`.

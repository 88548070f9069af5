# Buffer loop margin read a whole turn too high

With the buffer's own loop broken between vout and inn, the continuous phase
at the falling crossing is +267 to +269 deg at every spot and corner of
output_loop, so 180 deg plus that phase reads a margin near 447 deg. A
hand-solved loop of the same shape showed the same turn.

Cause: with the outer loop closed, the gain at inn is A / (1 + A H), where A
is the buffer and H the integrator. Near the peak of that gain 1 + A H
turns once about the origin, so the continuous phase taken from the low end
of the sweep carries a whole turn that is not the buffer's.

Fix: `benches/measure/loop_gain.ctl` takes the phase at the falling crossing
between -360 and 0 deg whenever the gain also has a rising crossing, where
the buffer's own phase lies. A loop with one crossing keeps the continuous
phase. The cases `tests/cases/loop_inner.sp` (61.78 deg, a turn above in
the continuous phase) and `tests/cases/loop_inner_unstable.sp` (-10.63 deg,
which a reading between -180 and 180 deg would pass at 349.37 deg) hold the
answers.

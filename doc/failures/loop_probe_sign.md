# Loop probe read the current ratio with the wrong sign

The first loop-gain measurement took Ti as the negative ratio of the current
into the source side to the current into the load side. On a two-pole loop
with a loaded break point, whose loaded gain is 59.17 dB, it read 60.9 dB.

Cause: with the shunt source injecting into the load side, both currents
leave the injection node, so their ratio is positive when the loop is
negative feedback.

Fix: Ti = i_y / i_x in `benches/measure/loop_gain.ctl`. The case
`tests/cases/loop_two_pole.sp` holds the hand-solved answer (59.172 dB,
48.83 kHz, 19.91 degrees).

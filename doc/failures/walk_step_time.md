# The step back after a 2 ms walk misses 350 us

The tracking bench walks the spot over inputs 1 to 7 with 2 ms on each
position and then steps it back to 6, holding 12 ms. Its 10 to 90 percent
levels lie between Vout at the step and the settled Vout of the new
position. On the extracted macro of commit da5302c that step takes 353.7 us
at tt_27C_1v80 (`signoff sim signoff/alcent.toml tracking --corner
tt_27C_1v80`), against the specification's 350 us. The walk deck
(`make walk-deck`, the same walk from an operating point on input 1 and a
10 ms hold) gives 369.1 us at tt_27C_1v80, 413.1 us at ff_70C_1v98 and
436.2 us at ss_70C_1v62 on the same circuit.

## Waveform

Read from walk_nodes.txt of the walk deck at tt_27C_1v80. When the spot
leaves input 7 after 2 ms, in7 is still 104.9 mV below vpd, because the
op-amp has raised the follower gate by only about 60 mV at its 30 mV/ms.
Its follower keeps feeding the pair tail until in7 has climbed back, which
takes some 350 us, and the slew assist cannot trip before in7 passes vpd.
Inputs 4, 5 and 6, which the walk passed, sit 17, 30 and 34 mV above vpd
while the op-amps draw their gates down, so they weigh less than 10 pA and
hold Vout on the side that it is leaving.

## Attempts

Each attempt is `make assist-attempt ATTEMPT=... BENCH=... CORNER=...`
(benches/assist_attempts.py), which runs the bench on the macro as drawn
and then the same deck with the change added to every cell of the
extracted netlist, the new devices without wiring. The walk figure is the
walk deck's rise_us. The dimming figures are the step bench's overshoot on
the tenfold drop in place on input 1 (1down, lit 5 ms before) and the
overshoot of the dim deck (`benches/dim_nodes.sp`), in which input 1 is
dimmed tenfold from a balanced input loop. The project bounds the step
bench's overshoot at 2 mV.

| Attempt | Walk, tt_27C_1v80 | Step bench 1down overshoot, tt_27C_1v80 | Dim deck overshoot, tt_27C_1v80 |
|---|---|---|---|
| none (the macro as drawn) | 369.1 us | 0 mV (worst step 1.07 mV) | 11.71 mV |
| A1. pull-up on a pair of its own: half a copy of the follower current into the gate while the input is 24 mV below vpd | 297.1 us | 10.53 mV | 11.63 mV |
| A2. the slew assist's pair split into an active-load detector: the clamp switch trips at 24 mV above vpd, 100 to 150 us after the input crosses it, and the same pair drives A1's pull-up | 168.9 us (227.8 us at ff_70C_1v98, 217.8 us at ss_70C_1v62) | 8.47 mV | 9.25 mV |
| A3. A2 with a copy of the detector's vpd branch added to the pull-up | 148.7 us | 7.57 mV | 8.49 mV |
| A4. A1 and a proportional pull-down: a second detector switches the gate onto a follower replica with its source on vpd, the clamp line kept as the floor | 268.9 us | 4.09 mV | 4.17 mV |
| A5. A2's pair split three ways: the replica pull-down at 24 mV, the clamp switch at 73 mV, the pull-up with A3's copy | 169.0 us | 3.37 mV (4up 5.02 mV, 4down never within 1 mV) | 4.32 mV |

Every attempt that brings the walk under 350 us breaks the 2 mV overshoot
of the tenfold drop in place, which is met today at 1.07 mV.

## Cause

The walk needs two things: the lit cell's input loop balanced within about
1 ms, and the follower of a cell that goes dark cut within a few tens of
microseconds, so that its input does not rise far above vpd and stay there.
A tenfold drop in place looks the same as a cell going dark for the first
80 to 100 us. Both inputs rise at about 2 mV/us, and only later does the dim
input stop near nUT ln 10, about 80 mV, while the dark one goes on to about
160 mV. A level detector on the 375 to 500 pA that a cell can spend switches
100 to 150 us after its threshold, by which time the dim input is 50 to
60 mV above vpd.

Whatever cuts its gate then leaves a charge of about C_in times that rise
on the input, and the input can return it only by carrying less than its
photocurrent. A cut onto the clamp line (the dark level) returns it within
a few hundred microseconds at about 85 percent below the new photocurrent
(A2, A3); a proportional cut returns it faster than the op-amp's 30 mV/ms
(A4, A5). The overshoot stays under 2 mV only while the return runs at the
op-amp's rate, as it does today.

The dim deck shows that the circuit as drawn has the same fault. With the
lit cell balanced, its tenfold drop in place trips the slew assist and
Vout passes its final value by 11.71 mV. The step bench meets its row only
because input 1 is still 48 mV below vpd after its 5 ms of light, so its
input peaks at +28 mV and the assist does not trip. Any mend at the cause
of the walk, which balances the lit cell sooner, exposes it.

## Outcome

The circuit stays as drawn. step_time is listed unmet in `signoff/pending`
with the walk's figures, and the dimming fault of a balanced cell is
listed there as well. A pull-down that tells a dimmed cell from a dark one
in time needs a detector that decides in about 10 us, which section 7.2 of
the plan prices at 20 to 30 nA a cell, beyond the project's 100 nA goal.

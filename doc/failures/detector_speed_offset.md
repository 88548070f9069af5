# No detector met the dead band, the decision time and the current together

The two-way gate assist needs a detector of sense_k against vpd whose dead
band is at least six sigma of its offset and the op-amp's (about 15 mV
either side), whose trip is regenerative and decides within 10 us on a
0.5 mV/us ramp, and which stands at about 0.5 nA a cell for both
directions. A window needs two such comparators.

Each candidate is one direction of the window as a hysteresis comparator:
an NMOS pair on sense and vpd with PMOS diode loads and a cross-coupled
PMOS pair beside them, the cross device on the sense side twice the diode
(built-in trip below vpd). The trip is where the two drains cross. The
bench is benches/detector_ramp.sp, run by `make detector-ramp CORNER=...
SAMPLES=24`. It takes the static trip from a ramp of 0.005 mV/us and the
decision time from a ramp of 0.5 mV/us, counted from the instant the ramp
passes that sample's static trip. The tail is a bench current, standing in
for a copy of the follower's current in the third candidate.

## Attempts from the committed bench

Each attempt below is one candidate of `make detector-ramp` with 24
mismatch samples (seeds 1 to 24) at the corner named, on this revision.
The six-sigma figure is the detector's own, before the op-amp's offset is
added.

| Attempt | Corner | Trip mean (mV) | Trip sigma (mV) | Six sigma (mV) | Slowest decision (us) |
|---|---|---|---|---|---|
| 1. small: 0.42/0.5 loads, 1/1 pair, 100 pA tail | tt_27C_1v80 | -19.2 | 12.7 | 76.0 | 53.2 |
| 1. the same | ss_0C_1v62 | -19.2 | 12.1 | 72.8 | 40.5 |
| 1. the same | ff_70C_1v98 | -19.0 | 12.7 | 76.2 | 56.8 |
| 2. large: 2/2 loads, 4/4 pair, 200 pA tail | tt_27C_1v80 | -7.1 | 4.6 | 27.5 | 212.6 |
| 2. the same | ss_0C_1v62 | -7.0 | 4.3 | 26.1 | 222.7 |
| 2. the same | ff_70C_1v98 | -7.0 | 4.8 | 28.8 | 194.6 |
| 3. scaled: 1/1 loads, 4/4 pair, 1.5 nA tail (five times a 300 pA follower) | tt_27C_1v80 | -3.0 | 4.5 | 26.9 | 27.9 |
| 3. the same | ss_0C_1v62 | -2.2 | 4.2 | 25.1 | 28.6 |
| 3. the same | ff_70C_1v98 | -4.4 | 4.8 | 28.6 | 26.4 |

Cause: at these currents the latch's time constant is its node capacitance
over I/(n UT), and the trip offset falls only as the square root of the
device area that sets that capacitance. The product of decision time,
offset variance and tail current is 850 to 900 us mV2 nA in each of the
three attempts at tt_27C_1v80, where 10 us, a sigma of 2.5 mV and 0.25 nA
for each direction give about 16, some fifty times less. A
tail that scales with the follower's current (attempt 3) pays only while
the cell carries light, and still decides in 26 to 29 us with a six-sigma
band of 25 to 29 mV. It helps only the pull-down, because the cell that
goes bright carries the dark current when it must decide. A preamplifier
does not help, because its gain bandwidth is the same gm / C.

Result: the two-way assist is not built. The detector's band, decision time
or standing current would have to be relaxed, or a sensing principle found
whose offset is cancelled, before the cell is redrawn. The step rows stay
open in `signoff/pending` with the assist.

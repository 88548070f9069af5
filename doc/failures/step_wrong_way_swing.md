# Vout swung the wrong way at every step

With the specification built, tracking on the extracted array showed every
step up first moving Vout 15 to 26 mV the wrong way, further than the
14 mV step, then overshooting by 9 to 16 mV and ringing. Steps down moved
up to 10.5 mV the wrong way.

Cause: while two cells hand over, the total pair current dips from about
5.4 to 1.8 nA for some 80 us. The mirror diode outa, at 1.84 pF, falls
with that dip. Every volt that outa moves leaves its charge on outb
through the mirror, whatever the mirror's speed, so the error is
C_outa times the swing of outa. Driving the mirror gate alone did not
remove it: a driver whose current follows line A doubles the swing of outa
while it cuts its capacitance, and the swing stayed at 12 mV in a
schematic step run.

Fix: the mirror gate is driven by a low-VT follower from outa (M5 of the
aggregator), and the follower's drain load M7 swings against outa by about
as much. A 1.3 pF MIM (C2) from that drain to outb returns the charge that
the mirror takes. C3 (0.5 pF) on outa holds the gate loop near 55 degrees.
The lower devices keep 240 um2 each.

Result: tracking on the extracted array (`make test` on this revision)
gives an overshoot of 0.17 mV at worst, and a wrong-way move of 2.79,
3.31 and 5.79 mV at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98, largest on
the steps toward an end input. While both lit cells are weak, the six
dark inputs pull the centroid toward the middle. That part is the late arrival
of the cell that goes bright, and stays open in `signoff/pending`.

## Attempts on the remaining swing

The figures below come from a private step deck of the whole core (spot
stepped 6 to 7 and back, or 1 to 2 and back, 6 or 10 ms a position), run
with ngspice on the schematic leaves and, where marked, on the extraction
of the drawn array. They are not signoff runs.

1. Charge return alone, C2 swept from 18 to 30 um on the extracted array
   at tt_27C_1v80: a larger C2 removes the wrong-way move of steps up
   (6 to 7: 7.4 mV at 22.5 um, 0.75 mV at 30 um) and creates one on steps
   down (2 to 1: 0 mV at 22.5 um, 8.6 mV at 30 um). No value holds both
   under 1 mV; at 25.5 um the worst over the three corners is about 5 mV
   (ss_0C_1v62 2 to 1, ff_70C_1v98 6 to 7). With an ideal mirror the same
   steps still move 3 to 4 mV, which is the pull of the six dark inputs
   while both lit cells are weak.
2. A pull-up assist for the cell that goes bright, built like the dark one
   with a switch and a current-limited source (schematic array, tail of 24
   or 48 units): it came on 40 to 50 us after the step, the wrong-way move
   of 6 to 7 stayed at 3.7 to 4.2 mV, the overshoot rose to 2.1 to 4.4 mV,
   and the supply rose by 4 to 11 nA.
3. The same pull-up in current mode, a diode and 20 copy units on the trip
   node: the copies' gates slowed the trip node to 50 to 120 us, and the
   wrong-way move stayed near 3 mV.

A cell that goes dark loses its current within 20 to 50 us by itself,
because its input rises and its follower's source follows, while a cell
that goes bright needs either 70 to 100 us of photocurrent or about 14 nA
on its follower gate within 10 us. A detector whose output sits at a rail
at balance and runs on a sub-nanoampere tail cannot give that, so the row
stays open with its best figure.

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
as much. A 1 pF MIM (C2) from that drain to outb returns the charge that
the mirror takes. C3 (0.5 pF) on outa holds the gate loop near 55 degrees.
The lower devices keep 240 um2 each.

Result: the wrong-way move of a step toward the middle is 0.65 to 0.9 mV
and the overshoot below 0.2 mV at typical. A step toward an end input still
moves up to 3.2 mV the wrong way (tracking at tt_27C_1v80, schematic
array, this revision), because while both lit cells are weak the six dark
inputs pull the centroid toward the middle. That part is the late arrival
of the cell that goes bright, and stays open in `signoff/pending`.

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

Result: tracking on the extracted array (the clean-clone `.ci/run` of
commit 31d1bdb) gave an overshoot of 0.41 mV at worst, and a wrong-way
move of 2.81, 5.40 and 5.83 mV at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98,
counted from the running extreme. With the aggregator cascodes (the
clean-clone `.ci/run` of commit dcd4050) it is 4.24, 7.37 and 5.68 mV, the
largest on the steps 2 to 3 after a 2 ms dwell and 6 to 7. While both
lit cells are weak, the six dark inputs pull the centroid toward the
middle. That part is the late arrival of the cell that goes bright, and
stays open in `signoff/pending`.

## Attempts from the committed step deck

Each attempt below ran `make step-deck` (benches/step_nodes.sp: spot on 6,
then 7, 6 and 5 after 2 ms dwells, on the extracted array) at the corner
named, with the one change named applied to a copy of this revision. The
figures are the deck's printed settle_us, excursion_mv and overshoot_mv for
the steps 6 to 7, 7 to 6 and 6 to 5. Earlier attempts that came from a step
deck outside the project are dropped, because they cannot be repeated.

| Change | Corner | Settling (us) | Wrong-way move (mV) |
|---|---|---|---|
| none (this revision) | tt_27C_1v80 | 296, 385, 497 | 2.79, 2.30, 0.82 |
| none (this revision) | ff_70C_1v98 | 314, 397, 524 | 5.80, 3.44, 1.20 |
| 1. bias diode 16 units, not 32 (every nbias current doubled, pbias kept) | tt_27C_1v80 | 252, 419, 470 | 2.80, 1.51, 0.88 |
| 1. the same | ff_70C_1v98 | 260, 429, 485 | 5.80, 2.37, 1.29 |
| 2. C1 on outb 8 x 8 um, not 12 x 12 um (a faster integrator) | tt_27C_1v80 | 293, 382, 494 | 2.99, 2.84, 1.04 |
| 2. the same | ff_70C_1v98 | 311, 394, 521 | 6.17, 4.09, 1.53 |
| 3. bias diode 8 units (every nbias current four times) | tt_27C_1v80 | 222, 294, 238 | 2.80, 1.08, 0.94 |
| 3. the same | ff_70C_1v98 | 166, 297, 244 | 5.81, 1.68, 1.36 |

The overshoot stayed under 0.1 mV in every run.

Four times the op-amp and assist currents shortened the settling by half
and left the wrong-way move of 6 to 7 where it was (2.80 and 5.81 mV),
so the move is not the op-amp's slew. It is set by the input of the cell
that goes bright, which must fall about 140 mV at its own photocurrent
before its follower carries the new current; a faster integrator only
follows the dip more closely. Attempt 3 would also take the input loop's
crossing up fourfold, which its margin at 10 pA cannot carry, and was not
run further.

A cell that goes dark loses its current within 20 to 50 us by itself,
because its input rises and its follower's source follows, while a cell
that goes bright needs either 70 to 100 us of photocurrent or about 14 nA
on its follower gate within 10 us. A detector whose output sits at a rail
at balance and runs on a sub-nanoampere tail cannot give that
(`doc/failures/detector_speed_offset.md`), so the row stays open with its
best figure.

## Attempts with the tracking bench

Each attempt below ran the tracking bench (`signoff sim
signoff/alcent.toml tracking --corner ...`, the array extracted) on a copy
of the revision before this one, with a floor on the aggregator's gate
driver patched into the generated netlist. The figures are step_excursion
and settle_time.

| Change | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|
| none (the clean-clone `.ci/run` of commit dcd4050) | 4.24 mV, 392 us | 7.37 mV, 361 us | 5.68 mV, 422 us |
| 4. floor of about 1 nA (nbias on a 20/1 NMOS), C2 25.5 um | 3.61 mV, 397 us | 2.73 mV, 365 us | 6.41 mV, 425 us |
| 7. the same floor, C2 28 um | 3.99 mV, 391 us | 5.59 mV, 370 us | 2.64 mV, 415 us |
| 10. floor of 32 nbias units (32/4), C2 27 um | 2.87 mV, 391 us | 4.17 mV, 364 us | 4.07 mV, 419 us |
| 12. floor of 36 unit devices (1/4 each), C2 27 um | 3.08 mV, 390 us | 5.21 mV, 364 us | 4.09 mV, 419 us |
| 13. floor of 40 unit devices, C2 27 um | 2.93 mV, 391 us | 4.78 mV, 364 us | 4.17 mV, 420 us |
| 16. floor as 4, C2 27 um (tracking only) | not run | 4.26 mV, 364 us | 4.08 mV, 419 us |

Attempts 4 to 13 carry the numbers of the step bench in
doc/failures/inplace_common_mode.md. Attempt 13 is built. The floor lets
the charge-return drive follow outa at dim light, but the cell that goes
bright still arrives late, and the settling is unchanged.

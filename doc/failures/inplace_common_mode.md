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

## Attempts from the committed step bench

Each attempt below ran the step bench (`signoff sim signoff/alcent.toml
steps --corner tt_27C_1v80`, the array extracted) on a copy of the revision
before this one, with the one change named. Attempts 4 to 15 patch the
generated aggregator netlist of the copy, with nbias brought to the
aggregator. From attempt 11 on, the floor is made of the 1/4 unit of
the nbias diode, so that its current follows that unit at every corner.

| Change | dim_settle_time (us) | inplace_settle_time (us) | steps_excursion (mV) | steps_overshoot (mV) |
|---|---|---|---|---|
| none | 1936 | 172.9 | 10.16 | 2.15 |
| 1. C2 22 um and C3 8 um | 1949 | 159.5 | 10.98 | 10.88 |
| 2. driver load M6 twice as wide (driver current doubled) | 1938 | 173.9 | 5.03 | 1.77 |
| 3. bias diode 16 units, not 32 (every nbias current doubled) | 1775 | 166.3 | 10.49 | 9.55 |
| 4. a floor of about 1 nA on the driver, nbias on a 20/1 NMOS | 1936 | 152.7 | 6.65 | 1.14 |
| 5. floor as 4, C2 22 um | 1953 | 174.7 | 11.36 | 1.17 |
| 6. floor as 4, C2 24 um | 1945 | 173.0 | 7.73 | 1.15 |
| 7. floor as 4, C2 28 um | 1919 | 178.6 | 5.61 | 1.88 |
| 8. floor as 4, C2 22 um, C3 8 um | 1949 | 127.4 | 5.30 | 5.20 |
| 9. floor of 80 nbias units (80/4), C2 25.5 um | 1940 | 180.6 | 7.71 | 1.14 |
| 10. floor of 32 nbias units (32/4), C2 27 um | 1926 | 147.7 | 5.88 | 1.13 |
| 11. floor of 32 unit devices (1/4 each), C2 27 um | 1925 | 155.6 | 6.38 | 1.13 |
| 12. floor of 36 unit devices, C2 27 um | 1925 | 142.0 | 6.14 | 1.13 |
| 13. floor of 40 unit devices, C2 27 um | 1925 | 146.4 | 5.94 | 1.13 |
| 14. floor of 32 unit devices, C2 28 um | 1919 | 188.4 | 6.06 | 2.58 |
| 15. floor of 40 unit devices, C2 28 um | 1918 | 178.4 | 5.60 | 1.88 |

Doubling the driver current halved the wrong-way move, but costs about
20 nA of supply, because the driver runs at about four times line A at
every light level. A floor of about 1 nA gives most of that at dim light,
where the driver needs it, for 2.4 nA of supply (90.4 nA in the supply
bench with 40 units). C2 moves the balance between the steps and the corners. The
tracking bench at the three corners put the worst wrong-way move at
6.41 mV (ff_70C_1v98) with attempt 4, 5.59 mV (ss_0C_1v62) with attempt 7,
4.17 mV (ss_0C_1v62) with attempt 10 and 4.78 mV (ss_0C_1v62) with
attempt 13.

Fix: attempt 13 is built (M12 of the aggregator, 40 units of 1/4, and C2
at 27 um). inplace_settle_time and steps_overshoot are met, though the
settling lies within 4 us of its row. The wrong-way move of the in-place
brightening stays at 5.9 mV and dim_settle_time at 1925 us, on
`signoff/pending` with these attempts. The remaining move needs the charge
return to act as outa moves rather than after the driver's current has
changed, and the dim settling needs a gate assist that the cell does not
have (doc/failures/detector_speed_offset.md).

Vout of the clean-clone run of commit 3a1a4d6 (steps_vout.txt of the step
bench at tt_27C_1v80, read at 20 us and 200 us intervals) shows the
remaining shapes. The in-place brightening of input 4 rises 5.2 mV at 80
to 100 us, turns, dips 0.6 mV below its final value at 180 us and is
within 0.1 mV by 260 us. The dimming of input 4 in place drifts 1.3 mV up
over 1.4 ms and returns at about 0.5 mV/ms, which is the 1925 us of
dim_settle_time. The 100 pA spot stepped from 3 to 4 moves 0.2 mV the
wrong way and then still creeps by 1.4 mV between 1 and 3 ms.

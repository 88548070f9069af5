# No detector met the dead band, the decision time and the current together

The two-way gate assist needs a detector of sense_k against vpd whose dead
band is at least six sigma of its offset and the op-amp's (about 15 mV
either side), whose trip is regenerative and decides within 10 us on a
0.5 mV/us ramp, and which stands at about 0.5 nA a cell for both
directions. A window needs two such comparators.

Tried: one direction of the window as a hysteresis comparator, an NMOS pair
on sense and vpd with PMOS diode loads and a cross-coupled PMOS pair beside
them, the cross pair twice the diode width (built-in trip near -15 mV), its
tail an ideal current. The trip is where the two drains cross. Each ramp starts 30 mV above vpd
and falls 70 mV. The static trip comes from a ramp of 0.005 mV/us, the
decision time from a ramp of 0.5 mV/us measured from the static trip ("over"
where the ramp ended first), and the offset from 24 mismatch
draws of the slow ramp (seeds 1 to 24). The deck is below, run with the
tt_27C_1v80 model set that signoff writes and `.option gmin=1e-15
abstol=1e-15`.

The table gives what each size did.

| Loads W/L (um) | Pair W/L (um) | Tail | Decision | Trip sigma | Six sigma |
|---|---|---|---|---|---|
| 0.42/0.5 | 1/1 | 100 pA | 15.2 us | 12.7 mV | 76 mV |
| 1/1 | 2/2 | 100 pA | over 68 us | 6.7 mV | 40 mV |
| 1/1 | 2/2 | 200 pA | 64.2 us | not run | |
| 2/2 | 4/4 | 200 pA | over 60 us | 3.9 mV | 23 mV |

Cause: at these currents the latch's time constant is its node capacitance
over I/(n UT), and the trip offset falls only as the square root of the
device area that sets that capacitance. Only the smallest devices decided
near 10 us, with a sigma five times too large. A sigma of 2.5 mV needs about
seven times the area of the second row, and so about seven times the current
of a latch that is already several times too slow, against 0.5 nA for both
directions. A preamplifier does not help at these currents, because its gain
bandwidth is the same gm / C.

Result: the two-way assist is not built on this revision. The detector's
band, decision time or standing current must be relaxed, or a different
sensing principle found (for instance one whose offset is trimmed or
cancelled), before the cell is redrawn. The step rows stay open in
`signoff/pending` with the assist.

The runs were made in a scratch folder with this deck, the sizes and the
ramp edited for each row; they are not a recorded attempt on a step row.

```
hysteresis comparator on a ramp
.include <signoff's tt_27C_1v80 model lines>
.option gmin=1e-15 abstol=1e-15
.temp 27
.param wl=1 ll=1 beta=2 wi=2 li=2 it=100p
vdd vdd 0 1.8
vpd vpd 0 0.5
vs sense 0 pwl(0 0.53 10u 0.53 150u 0.46)
xma a sense tail 0 sky130_fd_pr__nfet_01v8 w={wi} l={li}
xmb b vpd tail 0 sky130_fd_pr__nfet_01v8 w={wi} l={li}
itail tail 0 {it}
xpa a a vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
xpb b b vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
xpc a b vdd vdd sky130_fd_pr__pfet_01v8 w={wl*beta} l={ll}
xpd b a vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
.control
tran 0.035u 150u
meas tran tflip when v(a)=v(b) cross=1
meas tran vflip find v(sense) at=tflip
.endc
.end
```

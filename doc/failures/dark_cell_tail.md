# The cell that went dark held Vout for 600 us

The 1 mV settling of a step took 260 to 595 us on the extracted array. The
follower of the cell that goes dark cuts itself off, and its extra current
falls as Q/t with Q about 24 fC. The op-amp could not help, because its
slew is tied to I_tail / C_gate, about 30 mV/ms, by the input loop's
margin at 10 pA.

Cause: a class-A op-amp with a 31 pA tail cannot move a 1 pF gate by the
140 mV that separates 1 nA from 10 pA in less than a few milliseconds.

Fix: each cell has a slew assist (alcent_assist). A second NMOS pair
senses sense against vpd with a 375 pA tail. Its trip node sits at vdd
until the input is about 25 mV above vpd, then falls and closes a PMOS
switch from the follower gate to a clamp line. The clamp line is made by
32 follower replicas on vpd at 0.5 nA (alcent_clamp), so the gate stops
where the follower carries about 15 pA. At balance the trip node is at the
rail and the switch off, so the input loop's margin is unchanged (59.5
degrees at worst over the corners, input_loop in `make test`). The 1:5 mirror units
went from 6 to 3 um2.

Result: the slowest 1 mV settling on the extracted array was 338 to
362 us over the three corners with 10 ms dwells (`make test` on commit
76a787e), against 394 to 595 us before. Since tracking also steps after a
2 ms dwell, it is 361 to 422 us (the clean-clone `.ci/run` of commit
dcd4050), each the step 4 to 5 after a 2 ms dwell. It is still above the
150 us row. A cell that
goes bright keeps its follower gate until its input has fallen about
140 mV at 1 nA into 0.5 pF, some 70 to 100 us, and the assist of a cell
that goes dark trips late when its input starts below vpd, as it does
after a long bright dwell. A pull-up assist built the same way was tried
in step runs and came on 50 to 120 us after the step, because its output
node carried the gates of its current copies. Both stay open in
`signoff/pending`.

## Attempts on the remaining settling

The three attempts are those of `doc/failures/step_wrong_way_swing.md`,
from the committed step deck, where the settling figures are tabled. The
best, every nbias current four times (bias diode 8 units), settles the
three steps in 166 to 297 us at ff_70C_1v98 and 222 to 294 us at
tt_27C_1v80, still above 150 us, and would take the input loop's crossing
up fourfold. The slowest step is the one out of a 2 ms dwell into a cell
that went dark, whose assist trips late because its input starts below
vpd.

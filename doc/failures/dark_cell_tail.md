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

Result: the slowest 1 mV settling on the extracted array is 338 to
362 us over the three corners (`make test` on this revision), against
394 to 595 us before. It is still above the 150 us row. A cell that
goes bright keeps its follower gate until its input has fallen about
140 mV at 1 nA into 0.5 pF, some 70 to 100 us, and the assist of a cell
that goes dark trips late when its input starts below vpd, as it does
after a long bright dwell. A pull-up assist built the same way was tried
in step runs and came on 50 to 120 us after the step, because its output
node carried the gates of its current copies. Both stay open in
`signoff/pending`.

## Attempts on the remaining settling

From the same private step deck as the wrong-way swing (whole core,
schematic leaves, 10 ms a position, tt_27C_1v80), step 6 to 7 and back:

1. The assist as built (tail 12 units, trip at two thirds of the tail):
   245 and 326 us.
2. A larger tail or a lower trip point: 16 units, 224 and 264 us; 24
   units with the trip at 7/12 of the tail, 200 and 204 us. The lower trip
   point sits 12 mV from balance, 3.4 sigma of the detector pair's offset,
   so an assist could stay on at balance in a mismatch draw. Not taken.
3. A pull-up assist for the cell that goes bright (see the wrong-way swing
   note): 107 to 199 us, with up to 4.4 mV of overshoot and 4 to 11 nA
   more supply. Not taken.

On the extracted array the trip also comes late when the input of the
cell that goes dark starts below vpd, which it does after a bright dwell
shorter than about 6 ms, and the dumped gate charge lifts the clamp line,
whose 0.5 nA bias then returns it in some 100 us. A fourfold clamp bias
made no difference in the step deck, because the trip came first.

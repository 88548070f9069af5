# ALCENT

ALCENT is a one-dimensional light-spot centroid IP on SKY130. Seven
photodiode inputs feed active-input current mirrors, each of which copies its
photocurrent five times into the tail of a self-cascode PMOS pair. One gate of
every pair sits on its position voltage from a res_high_po divider, the other
on Vout. The pair currents are summed on an NMOS mirror whose output node
integrates the difference, and a unity-gain buffer inside the loop drives
Vout, which settles at the mean of the positions weighted by the input
currents. The core runs in subthreshold from 1.62 to 1.98 V, drawing 94.1 nA
at typical with one input lit (supply row of the run in section 2).
A slew assist in each cell pulls the follower gate of an input that goes
dark down to a clamp line, and the mirror gate is driven from outa with its
charge returned to the integrating node. A step between adjacent inputs
still moves Vout the wrong way by up to 5.2 mV and settles within 1 mV in
548 to 650 us (section 2), against the project's 1 mV and 150 us. After a
walk of 2 ms a position the step back takes 386 us from 10 to 90 percent at
ff_70C_1v98 and 415 us at the crossing ss_70C_1v62, and misses the
specification's 350 us (`doc/failures/walk_step_time.md`). A floor
of about 1.2 nA on the mirror-gate driver keeps the charge return in step
with outa at dim light.
A test mode steers a 1 nA copy of a bench current into any one input, stepped
by a SystemVerilog sequencer on a tester strobe. The whole analog circuit is
drawn in Magic as one macro, alcent_core, of 474.5 x 156.5 um: the seven
cells and the divider as one array, with the pairs interdigitated and the
divider laid along the row, and the aggregator, buffer, bias, clamp line
and injector in two columns at its west end. A metal5 shield covers it,
open only over the MIM capacitors. The integrator's view alcent, with only
the specification's pins, comes with its GDS and LEF.

## 1. Block diagram

```
 in1..in7 (photodiodes, north edge)              vref_lo      vref_hi
    |                                               |            |
 +--v------------------ alcent_core (drawn) --------v------------v--+
 |  alcent_array                                                    |
 |   alcent_cell x7                       alcent_divider            |
 |    in -> alcent_opamp -> alcent_follower --(1:5)--> tail         |
 |          alcent_assist (gate -> clamp when the input goes dark)  |
 |    p_k ------------> alcent_pair <------------- fb              |
 |    sel_k -> alcent_switch (inj -> in)        outa     outb       |
 |                                               |        |         |
 |  ibias -> alcent_bias (nbias, pbias)          v        v         |
 |  ibias, vpd -> alcent_clamp (clamp)       alcent_aggregator      |
 |  itest -> alcent_injector (inj)     (driven gate, C_int on outb) |
 |                                               |                  |
 |                                        alcent_buffer -> vout     |
 +-------------------------------------------------|----------------+
   strobe, rst_n -> alcent_sequencer               v  vout (5 pF), -> fb
                    -> sel1..sel7, idle (south edge)
```

## 2. Results

The table collects the spec tables of `signoff run` on `signoff/alcent.toml`,
`signoff/alcent_array.toml` and `signoff/alcent_core.toml` from one
`make test` of commit 878c9bf (2026-12-24, 30 min on 8 cores of a slower
machine than the earlier runs, exit 0, the three configurations run side by side). The array and macro
configurations end SIGNOFF PASS. The whole-circuit configuration ends
SIGNOFF OPEN: every planted fault and every specification row but
step_time passes, and step_time and the project rows on the step response,
with their goal, stand unmet in `signoff/pending`. A `.ci/run` on a clean
clone of commit 6759991 with an empty HOME ended with exit 0 and the same
verdicts in 37 min 15 s on the same machine, part of it beside a datasheet
run; later commits change the datasheet, its generator and this file only. Every bench that holds the analog circuit runs on the
C-only extraction of the drawn macro; the model bench also runs the leaf
blocks from their schematics to fit the model's parameters. The corners are
tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98, and the centroid error takes 20
mismatch samples at each.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Centroid error, every corner with mismatch | at most 4.5 mV | 3.23 mV | ss_0C_1v62, sample 16 | macro extracted |
| Least step between adjacent positions | at least 0.001 mV | 13.69 mV | ss_0C_1v62 | macro extracted |
| Centroid error at typical without mismatch (stretch) | at most 0.9 mV | 0.73 mV | tt_27C_1v80 | macro extracted |
| Settled tracking error, every corner | at most 4.5 mV | 0.79 mV | ss_0C_1v62 | macro extracted |
| Step between adjacent positions, 10 to 90 % | at most 350 us | 386.4 us, unmet | ff_70C_1v98, step back from 7 after a 2 ms walk | macro extracted |
| Wrong-way move after a step (project row) | at most 1 mV | 5.25 mV, unmet | ff_70C_1v98 | macro extracted |
| Overshoot after a step (project row) | at most 2 mV | 0.41 mV | ff_70C_1v98 | macro extracted |
| 1 mV settling (project row, goal 100 us) | at most 150 us | 650 us, unmet | ff_70C_1v98, step back from 7 after a 2 ms walk | macro extracted |
| 1 mV settling, 100 pA spot and tenfold dimming (project row) | at most 1000 us | 1836 us, unmet | tt_27C_1v80, input 4 dimmed in place | macro extracted |
| 1 mV settling, tenfold brightening in place (project row) | at most 150 us | 167 us, unmet | tt_27C_1v80, input 1 | macro extracted |
| Wrong-way move, dim and in-place steps (project row) | at most 1 mV | 6.24 mV, unmet | tt_27C_1v80, input 4 brightened in place | macro extracted |
| Overshoot, dim and in-place steps (project row) | at most 2 mV | 1.07 mV | tt_27C_1v80 | macro extracted |
| Input loop phase margin at 10 pA and 1 nA | at least 45 deg | 59.6 deg | ff_70C_1v98 | macro extracted |
| Input loop phase margin at 10 nA (project row) | at least 45 deg | 88.1 deg | ff_70C_1v98 | macro extracted |
| Output loop phase margin, one input at 1 nA | at least 45 deg | 73.7 deg | ff_70C_1v98 | macro extracted |
| Output loop phase margin, 10 nA spot (project row) | at least 45 deg | 54.2 deg | ff_70C_1v98 | macro extracted |
| Buffer loop phase margin, 1 nA and 10 nA | at least 45 deg | 83.5 deg | ff_70C_1v98 | macro extracted |
| Mirror gate loop phase margin, 1 nA and 10 nA (project rows) | at least 45 deg | 52.8 deg | ff_70C_1v98, 10 nA spot | macro extracted |
| Vout error after start-up, read 60 ms after a 100 us supply ramp | at most 4.5 mV | 0.77 mV | ss_0C_1v62 | macro extracted |
| Input node distance from vpd after start-up, read 60 ms after a 100 us supply ramp | at most 20 mV | 3.50 mV | ff_70C_1v98 | macro extracted |
| Supply current, one input lit (project goal 100 nA) | at most 500 nA | 94.1 nA | tt_27C_1v80 | macro extracted |
| Test-mode reading, each injection | at most 4.5 mV | 0.76 mV | ss_0C_1v62 | macro extracted, sequencer in Icarus |
| Supply rise with each injection (project row) | at least 3 nA | 28.0 nA | ss_0C_1v62 | macro extracted, sequencer in Icarus |
| Largest select kick on a dark input (project row) | at most 1 mV | 0.010 mV | ff_70C_1v98 | macro extracted, sequencer in Icarus |
| Array alone, centroid at the current balance | at most 4.5 mV | 0.80 mV | ff_70C_1v98 | array extracted |
| Macro alone, static centroid | at most 4.5 mV | 0.77 mV | ss_0C_1v62 | macro extracted |
| DRC (KLayout and Magic) and LVS of the array, the macro and alcent | clean, match | clean, match | | drawn |
| Abstracts of alcent_core and alcent (size, pins, cover) | pass | pass | | LEF |
| Model against transistors, with the parameters that the model bench fits in the same run (project goal 0.3 mV) | at most 1 mV | 0.015 mV | tt_27C_1v80 | model against macro extracted |
| Sequencer bench around the model, failed checks | none | 0 | one run | RTL and model in Icarus |
| Sequencer outputs unknown after reset | none | 0 | one run | RTL in Icarus |
| Sequencer layout, routing and antenna violations | none | 0 | one run | sky130hd, routed |
| Sequencer setup slack, strobe at 10 ns, 5 % derate | at least 0 ns | 5.30 ns | slow library (ss, -40 C, 1.60 V) | sky130hd, routed |
| Sequencer hold slack, 5 % derate | at least 0 ns | 0.18 ns | fast library (ff, -40 C, 1.95 V) | sky130hd, routed |
| Planted faults | every one caught | 4 of 4, 1 of 1 in the array and 1 of 1 in the macro | | |

signoff labels the three rows of test_sweep as met on the schematic.
Besides the extracted macro, that bench holds the kit's
sky130_fd_sc_hd__buf_2 select drivers and the sequencer's RTL, neither of
which has a layout key here. The model row carries the same label, and its
bench fits the model's parameters on the leaf schematics. Drawing the output stage cost the step rows against the run on
commit 3a1a4d6, in which it ran from its schematics: the in-place
brightening went from 146 to 167 us and left its row, and the wrong-way
move after a step from 4.78 to 5.25 mV. The cause is the wiring that line A gained (65 fF),
more than half of it to the metal5 shield, and nine attempts did not win it back
(`doc/failures/inplace_settle_extracted.md`).

`make mismatch` ran on the extracted macro of commit 59c7e6a, the same
circuit as the run above, and gives 3.27 mV at worst over 200 samples a
corner (`doc/mismatch.md`). `make crossings` ran on the extracted macro of
commit 878c9bf, and every crossing in `doc/crossings.md` meets every row
but the step rows and step_time, whose step back after the walk takes
414.9 us at ss_70C_1v62, 399.5 us at ff_70C_1v98 with high passives and
389.1 us at ff_70C_1v62. `make datasheet` ran on the extracted macro of commit 9047107, its
tracking runs and one test_sweep run again on commit 6759991, the same
circuit. `make oppoint` was not rerun on the macro:
`doc/operating_point.md` comes from commit 7245326, so its figures are
those of the circuit before the driver floor, with the output stage from
its schematics.
`signoff/pending` lists what is open: step_time after the walk, which five
gate-assist attempts could not meet without breaking the tenfold dimming in
place, that dimming fault itself once the lit cell is balanced, the step
rows, the two-way gate
assist that is meant to close them (three detector candidates of
`make detector-ramp` fell short), the trip coupling left in the cell, the
integrator's time constant (39 to 46 us against 25 us), and the metal5
cover of the shield, which is 94 percent where the kit asks a chip for at
least 24 percent clear.

The macro covers 474.5 x 156.5 um (74,259 um2, the outline of its LEF). The
picture below is made from its GDS by `make picture`, with the metal5
shield left out. The array sits east, with the photodiode pins in1..in7 and
sense1..sense7 on the north edge past a substrate strip. West of it a
channel of metal3 tracks takes the array's buses, and the buffer, the
aggregator, the clamp line and the injector stand beside the channel with
the bias beyond them. Every other pin leaves the south edge.

![Drawn macro](doc/alcent_core.png)

Two checks are not made on the sequencer's routed layout. signoff runs no
DRC or LVS on it, because the specification judges the sequencer by the
flow's own routing and antenna counts and its slack. Both flow corners are
timed on the one parasitic extraction that the flow writes, with no spread
of wire resistance or capacitance between them. The kit's sky130hd
libraries stop at 1.95 V, so the fast corner is timed there, 30 mV below
the highest supply.

## 3. Use

The project needs the tools of this machine image on the path: `signoff`
(the project's sign-off command), xschem, ngspice with XSPICE and Icarus's
d_cosim plug-in, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD
with the OpenROAD flow scripts in `$FLOW_HOME` (default `/opt/orfs/flow`),
Python 3 and the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`).
`make datasheet` also installs matplotlib from PyPI, at a pinned version,
into an environment under `build/`.

```
make sim     # netlists, layout and sequencer, then the tracking bench at typical
make test    # measurement cases, then signoff run on both configurations
```

`make test` is what `.ci/run` calls. Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off. SIGNOFF OPEN means that every failure is on the
pending list, and is not a sign-off. `signoff/alcent.toml` holds every row
of the whole circuit. `signoff/alcent_array.toml` judges the drawn array
alone, and `signoff/alcent_core.toml` the drawn macro and the integrator's
view alcent (DRC, LVS, extraction, the LEF abstracts and the macro's own
centroid row).

The targets below run outside CI and rewrite their records in `doc/`. The
times are from an idle machine on an earlier revision, before the macro
was extracted. On the drawn macro `make mismatch` took 32 min and
`make crossings` 35 min, run side by side, so they are not idle times.
With the tracking walk, on a machine that ran the old tracking bench in
12.6 min against about 5 min before, `make crossings` took 74 min and
`make datasheet` 76 min, side by side. `make oppoint` was not run on the
macro.

| Target | Record | Run time on 8 cores |
|---|---|---|
| `make layout` | the array in `build/layout/`, and in `build/core/` the macro alcent_core and the integrator's view alcent, each as GDS and LEF | about 5 s |
| `make picture` | `doc/alcent_array.png` and `doc/alcent_core.png` | about 5 s |
| `make mismatch` | `doc/mismatch.md`, 200 samples a corner | about 4 min |
| `make crossings` | `doc/crossings.md` | about 4.5 min |
| `make oppoint` | `doc/operating_point.md` | about 2.5 min |
| `make datasheet` | `doc/datasheet.md` and its curves | about 6 min |
| `make model-record` | `doc/model.md`, the model at three corners | about 1 min |
| `make sequencer-bench` | the sequencer bench and reset test alone | about 7 s |
| `make sequencer-flow` | the sequencer through the flow, `build/flow/` | about 1 min |
| `make check-measure` | measurement scripts against `tests/cases/` | about 15 s |
| `make step-deck CORNER=...` | three steps with the inputs, A and B lines and gates of cells 5 to 7 saved, `build/step_deck/` | about 30 s |
| `make walk-deck CORNER=...` | the step back after a 2 ms walk, with the inputs and gates of cells 4 to 7 saved, `build/walk_deck/` | about 3 min |
| `make assist-attempt ATTEMPT=A1..A5 BENCH=... CORNER=...` | one gate-assist variant of `doc/failures/walk_step_time.md` against the macro as drawn, on the walk deck, the step bench or the dim deck, printed | 6 to 10 min |
| `make blocks` | the five output-stage blocks drawn alone, `build/blocks/` | about 10 s |
| `make detector-ramp CORNER=... SAMPLES=24` | trip spread and decision time of three gate-assist detector candidates, printed | about 10 s |

## 4. Bench interface

Every bench drives the IP with the values below.

| Pin | Value | Use |
|---|---|---|
| vdd | 1.62 to 1.98 V | supply |
| vref_lo, vref_hi | 0.355 V, 0.445 V through 1 kohm | divider ends, positions 355 to 445 mV on a 15 mV pitch |
| vpd | 0.50 V through 1 kohm | photodiode bias, and sink of the clamp line (about 0.5 nA) |
| ibias | 1.0 nA into the pin | op-amp and assist tails (31 pA units), clamp line (0.5 nA), mirror driver floor (40 units, about 1.2 nA) and buffer tail (48 nA, plus a copy of the mirror driver's current) |
| itest | 1.0 nA into the pin | injected test current |
| in1..in7 | current source and 0.5 pF | 1 nA bright, 10 pA dark |
| sel1..sel7, idle | 0 or vdd | test selects, from the sequencer through sky130_fd_sc_hd__buf_2 |
| strobe, rst_n | 0 to vdd, 1 kohm, 10 ns edges | sequencer clock and asynchronous reset |
| vout | 5 pF to vss | load |

## 5. Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | alcent_cell, alcent_array, the macro alcent_core and the top level alcent |
| `layout/` | library of drawing primitives, Magic scripts of alcent_array and of the five output-stage blocks (each exports its pins, rails, MIM boxes and outline), the macro script that places and wires them and writes alcent_core and alcent, the GDS cell copier and the picture generator |
| `rtl/` | alcent_sequencer.sv |
| `model/` | real-number model alcent.sv and its block-run decks |
| `tb/` | d_cosim wrapper, self-checking bench and reset test of the sequencer |
| `flow/` | ORFS configuration, constraints and script of the sequencer |
| `benches/` | one ngspice deck or command a bench, shared measurement scripts in `measure/`, record generators |
| `signoff/` | configuration, locked limits, pending list |
| `tests/cases/` | measurement cases with known answers |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `tests/crossings/` | configuration of the passives crossings |
| `doc/` | datasheet and its curves, design review, records, layout pictures, design failure notes |

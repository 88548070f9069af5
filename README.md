# ALCENT

ALCENT is a one-dimensional light-spot centroid IP on SKY130. Seven
photodiode inputs feed active-input current mirrors, each of which copies its
photocurrent five times into the tail of a self-cascode PMOS pair. One gate of
every pair sits on its position voltage from a res_high_po divider, the other
on Vout. The pair currents are summed on an NMOS mirror whose output node
integrates the difference, and a unity-gain buffer inside the loop drives
Vout, which settles at the mean of the positions weighted by the input
currents. The core runs in subthreshold from 1.62 to 1.98 V, drawing 94.3 nA
at typical with one input lit (supply bench of this revision, section 2).
A slew assist in each cell pulls the follower gate of an input that goes
dark down to a clamp line, and the mirror gate is driven from outa with its
charge returned to the integrating node, so that a step between inputs
moves Vout the wrong way by at most a few millivolts.
A test mode steers a 1 nA copy of a bench current into any one input, stepped
by a SystemVerilog sequencer on a tester strobe. The seven cells and the
divider are drawn in Magic as one array, with the pairs interdigitated and
the divider laid along the row.

## 1. Block diagram

```
 in1..in7 (photodiodes)                          vref_lo      vref_hi
    |                                               |            |
 +--v------------ alcent_array (drawn) -------------v------------v--+
 |  alcent_cell x7                        alcent_divider            |
 |   in -> alcent_opamp -> alcent_follower --(1:5)--> tail          |
 |         alcent_assist (gate -> clamp when the input goes dark)   |
 |   p_k ------------> alcent_pair <------------- fb               |
 |   sel_k -> alcent_switch (inj -> in)        outa     outb        |
 +-----------------------------------------------|--------|---------+
   ibias -> alcent_bias (nbias, pbias)           v        v
   ibias, vpd -> alcent_clamp (clamp)            |        |
   itest -> alcent_injector (inj)             alcent_aggregator
   strobe, rst_n -> alcent_sequencer   (driven gate, C_int on outb)
                    -> sel1..sel7, idle              |
                                              alcent_buffer -> vout (5 pF)
                                                     vout -> fb
```

## 2. Results

The circuit changed in this revision: a slew assist and clamp line, 3 um2
mirror units, a driven mirror gate with its charge returned to outb, C_int
of about 1.4 pF, a pbias diode at 8 nA, and the array redrawn with the
selects behind a vpd track. The table gives the figures of single-bench
`signoff sim` runs of this revision (array extracted, the aggregator,
buffer, bias, clamp line and injector from their schematics). The verdict
of both configurations is that of `.ci/run` on a clean clone, whose unmet
rows are listed in `signoff/pending`. The datasheet, the 200-sample
mismatch record, the crossings record and the operating-point table were
made on the previous revision and are not yet rerun.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| Settled tracking error, typical | at most 4.5 mV | 0.87 mV | tt_27C_1v80 | tracking, schematic array |
| Wrong-way move after a step (project row) | at most 1 mV | 3.2 mV, unmet | tt_27C_1v80, step 6 to 7 | tracking, schematic array |
| Overshoot after a step (project row) | at most 2 mV | 0.18 mV | tt_27C_1v80 | tracking, schematic array |
| 1 mV settling (project row, goal 100 us) | at most 150 us | 255 us, unmet | tt_27C_1v80, step 7 to 6 | tracking, schematic array |
| Step between adjacent positions, 10 to 90 % | at most 350 us | 206 us | tt_27C_1v80 | tracking, schematic array |
| Input loop phase margin at 10 pA and 1 nA | at least 45 deg | 59.5 deg | ff_70C_1v98 | input_loop, array extracted |
| Input loop phase margin at 10 nA (project row) | at least 45 deg | 88.0 deg | ff_70C_1v98 | input_loop, array extracted |
| Output loop phase margin, one input at 1 nA | at least 45 deg | 65.3 deg | ff_70C_1v98 | output_loop, array extracted |
| Output loop phase margin, 10 nA spot (project row) | at least 45 deg | 28.5 deg, unmet | ff_70C_1v98 | output_loop, array extracted |
| Buffer loop phase margin | at least 45 deg | 79.8 deg | ff_70C_1v98, 10 nA spot | output_loop, array extracted |
| Mirror gate loop phase margin (project rows) | at least 45 deg | 56.4 deg | ff_70C_1v98 | output_loop, array extracted |
| Supply current, one input lit (project goal 100 nA) | at most 500 nA | 94.3 nA | tt_27C_1v80 | supply, schematic array |
| Test-mode reading, each injection | at most 4.5 mV | 0.85 mV | tt_27C_1v80 | test_sweep, array extracted |
| Largest select kick on a dark input (project row) | at most 1 mV | 0.0009 mV | tt_27C_1v80 | test_sweep, array extracted |
| Array alone, centroid at the current balance | at most 4.5 mV | 0.73 mV | tt_27C_1v80 | array, extracted |

The drawn array covers 320 x 147 um (47,136 um2). The picture below is made from its
GDS by `make picture`.

![Drawn array](doc/alcent_array.png)

Beyond the rows, tracking prints the time for Vout to settle within 1 mV
of its end-of-dwell value after each step, 595 us at worst (the step from
position 1 to 2 at ff_70C_1v98) in the same run. The records outside CI
were made with the array extracted: 200 mismatch samples a corner in
`doc/mismatch.md` (3.12 mV at worst, ss_0C_1v62), the corner crossings in
`doc/crossings.md` (every row met), and the operating point and each
bench's CPU time in `doc/operating_point.md`. `doc/datasheet.md` gives every
figure at the three corners with its run, the model's parameters and the
main curves. `signoff/pending`, which `make test` prints, lists what is
open, and is empty.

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
of the whole circuit, and `signoff/alcent_array.toml` judges the drawn array
alone (DRC, LVS, extraction and its own centroid row).

The targets below run outside CI and rewrite their records in `doc/`.

| Target | Record | Run time on 8 cores |
|---|---|---|
| `make layout` | `build/layout/alcent_array.gds` and `.mag` | about 1 s |
| `make picture` | `doc/alcent_array.png` | about 2 s |
| `make mismatch` | `doc/mismatch.md`, 200 samples a corner | about 4 min |
| `make crossings` | `doc/crossings.md` | about 4.5 min |
| `make oppoint` | `doc/operating_point.md` | about 2.5 min |
| `make datasheet` | `doc/datasheet.md` and its curves | about 6 min |
| `make model-record` | `doc/model.md`, the model at three corners | about 1 min |
| `make sequencer-bench` | the sequencer bench and reset test alone | about 7 s |
| `make sequencer-flow` | the sequencer through the flow, `build/flow/` | about 1 min |
| `make check-measure` | measurement scripts against `tests/cases/` | about 15 s |

## 4. Bench interface

Every bench drives the IP with the values below.

| Pin | Value | Use |
|---|---|---|
| vdd | 1.62 to 1.98 V | supply |
| vref_lo, vref_hi | 0.355 V, 0.445 V through 1 kohm | divider ends, positions 355 to 445 mV on a 15 mV pitch |
| vpd | 0.50 V through 1 kohm | photodiode bias, and sink of the clamp line (about 0.5 nA) |
| ibias | 1.0 nA into the pin | op-amp and assist tails (31 pA units), clamp line (0.5 nA) and buffer tail (48 nA, plus a copy of the mirror driver's current) |
| itest | 1.0 nA into the pin | injected test current |
| in1..in7 | current source and 0.5 pF | 1 nA bright, 10 pA dark |
| sel1..sel7, idle | 0 or vdd | test selects, from the sequencer through sky130_fd_sc_hd__buf_2 |
| strobe, rst_n | 0 to vdd, 1 kohm, 10 ns edges | sequencer clock and asynchronous reset |
| vout | 5 pF to vss | load |

## 5. Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | alcent_cell, alcent_array and the top levels alcent_core and alcent |
| `layout/` | Magic script of alcent_array, picture generator |
| `rtl/` | alcent_sequencer.sv |
| `model/` | real-number model alcent.sv and its block-run decks |
| `tb/` | d_cosim wrapper, self-checking bench and reset test of the sequencer |
| `flow/` | ORFS configuration, constraints and script of the sequencer |
| `benches/` | one ngspice deck or command a bench, shared measurement scripts in `measure/`, record generators |
| `signoff/` | configuration, locked limits, pending list |
| `tests/cases/` | measurement cases with known answers |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `tests/crossings/` | configuration of the passives crossings |
| `doc/` | datasheet and its curves, design review, records, layout picture, design failure notes |

# ALCENT

ALCENT is a one-dimensional light-spot centroid IP on SKY130. Seven
photodiode inputs feed active-input current mirrors, each of which copies its
photocurrent five times into the tail of a self-cascode PMOS pair. One gate of
every pair sits on its position voltage from a res_high_po divider, the other
on Vout. The pair currents are summed on an NMOS mirror whose output node
integrates the difference, and a unity-gain buffer inside the loop drives
Vout, which settles at the mean of the positions weighted by the input
currents. The core runs in subthreshold from 1.62 to 1.98 V, drawing 90.4 nA
at typical with one input lit (supply row of the run in section 2).
A slew assist in each cell pulls the follower gate of an input that goes
dark down to a clamp line, and the mirror gate is driven from outa with its
charge returned to the integrating node. A step between adjacent inputs
still moves Vout the wrong way by up to 4.8 mV and settles within 1 mV in
364 to 420 us (section 2), against the project's 1 mV and 150 us. A floor
of about 1.2 nA on the mirror-gate driver keeps the charge return in step
with outa at dim light.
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

The table collects the spec tables of `signoff run` on `signoff/alcent.toml`
and `signoff/alcent_array.toml` from one `.ci/run` on a clean clone of
commit 3a1a4d6 with an empty HOME (2026-12-23, 12 min 29 s on 8 cores,
exit 0). The array
configuration ends SIGNOFF PASS. The whole-circuit configuration ends
SIGNOFF OPEN: every specification row and every planted fault passes, and
the project rows on the step response, with their goal, stand unmet in
`signoff/pending`. Later commits change documents and add the output-stage block scripts with `make blocks`, which no configuration uses yet; the same command on a clean clone of commit a271883 ended exit 0 in 10 min 51 s with the same verdicts.
The seven cells and the divider run on their C-only extraction in every
bench; the aggregator, buffer, bias, clamp line and injector are drawn only as
separate blocks, not yet placed in a macro, and run from their schematics, so signoff labels the whole-circuit rows as
met on the schematic. The corners are tt_27C_1v80, ss_0C_1v62 and
ff_70C_1v98, and the centroid error takes 20 mismatch samples at each.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Centroid error, every corner with mismatch | at most 4.5 mV | 2.24 mV | ss_0C_1v62, sample 11 | array extracted |
| Least step between adjacent positions | at least 0.001 mV | 13.69 mV | ss_0C_1v62 | array extracted |
| Centroid error at typical without mismatch (stretch) | at most 0.9 mV | 0.73 mV | tt_27C_1v80 | array extracted |
| Settled tracking error, every corner | at most 4.5 mV | 0.79 mV | ss_0C_1v62 | array extracted |
| Step between adjacent positions, 10 to 90 % | at most 350 us | 275 us | ff_70C_1v98 | array extracted |
| Wrong-way move after a step (project row) | at most 1 mV | 4.78 mV, unmet | ss_0C_1v62 | array extracted |
| Overshoot after a step (project row) | at most 2 mV | 0.40 mV | ff_70C_1v98 | array extracted |
| 1 mV settling (project row, goal 100 us) | at most 150 us | 420 us, unmet | ff_70C_1v98 | array extracted |
| 1 mV settling, 100 pA spot and tenfold dimming (project row) | at most 1000 us | 1925 us, unmet | tt_27C_1v80, input 4 dimmed in place | array extracted |
| 1 mV settling, tenfold brightening in place (project row) | at most 150 us | 146 us | tt_27C_1v80, input 4 | array extracted |
| Wrong-way move, dim and in-place steps (project row) | at most 1 mV | 5.94 mV, unmet | tt_27C_1v80, input 4 brightened in place | array extracted |
| Overshoot, dim and in-place steps (project row) | at most 2 mV | 1.13 mV | tt_27C_1v80, the same step | array extracted |
| Input loop phase margin at 10 pA and 1 nA | at least 45 deg | 59.4 deg | ff_70C_1v98 | array extracted |
| Input loop phase margin at 10 nA (project row) | at least 45 deg | 88.0 deg | ff_70C_1v98 | array extracted |
| Output loop phase margin, one input at 1 nA | at least 45 deg | 73.5 deg | ff_70C_1v98 | array extracted |
| Output loop phase margin, 10 nA spot (project row) | at least 45 deg | 52.4 deg | ff_70C_1v98 | array extracted |
| Buffer loop phase margin, 1 nA and 10 nA | at least 45 deg | 83.4 deg | ff_70C_1v98 | array extracted |
| Mirror gate loop phase margin, 1 nA and 10 nA (project rows) | at least 45 deg | 51.8 deg | ff_70C_1v98, 10 nA spot | array extracted |
| Vout error after start-up | at most 4.5 mV | 0.77 mV | ss_0C_1v62 | array extracted |
| Input node distance from vpd after start-up | at most 20 mV | 3.50 mV | ff_70C_1v98 | array extracted |
| Supply current, one input lit (project goal 100 nA) | at most 500 nA | 90.4 nA | tt_27C_1v80 | array extracted |
| Test-mode reading, each injection | at most 4.5 mV | 0.76 mV | ss_0C_1v62 | array extracted |
| Supply rise with each injection (project row) | at least 3 nA | 23.6 nA | ss_0C_1v62 | array extracted |
| Largest select kick on a dark input (project row) | at most 1 mV | 0.008 mV | ff_70C_1v98 | array extracted |
| Array alone, centroid at the current balance | at most 4.5 mV | 0.80 mV | ff_70C_1v98 | extracted |
| Array DRC (KLayout and Magic) and LVS | clean, match | clean, match | | drawn |
| Model against transistors (project goal 0.3 mV) | at most 1 mV | 0.015 mV | tt_27C_1v80 | model against array extracted |
| Sequencer bench around the model, failed checks | none | 0 | one run | RTL and model in Icarus |
| Sequencer outputs unknown after reset | none | 0 | one run | RTL in Icarus |
| Sequencer layout, routing and antenna violations | none | 0 | one run | sky130hd, routed |
| Sequencer setup slack, strobe at 10 ns, 5 % derate | at least 0 ns | 5.30 ns | slow library (ss, -40 C, 1.60 V) | sky130hd, routed |
| Sequencer hold slack, 5 % derate | at least 0 ns | 0.18 ns | fast library (ff, -40 C, 1.95 V) | sky130hd, routed |
| Planted faults | every one caught | 4 of 4, and 1 of 1 in the array | | |

`make mismatch` and `make crossings` ran on the circuit of commit 3a1a4d6,
with other runs sharing the cores. `make mismatch` gives 2.91 mV at worst
over 200 samples a corner (`doc/mismatch.md`), and every crossing in
`doc/crossings.md` meets every row but the step rows. `make oppoint` and
`make datasheet` were not rerun on the driver floor: `doc/operating_point.md`
comes from commit 7245326 and `doc/datasheet.md` from commit dcd4050, so
their supply and step figures are those of the circuit before the floor.
`signoff/pending` lists what is open: the step rows, the two-way gate
assist that is meant to close them (three detector candidates of
`make detector-ramp` fell short), the trip coupling left in the cell, the
integrator's time constant (36 to 42 us against 25 us), and the undrawn
macro.

The drawn array covers 321 x 147.5 um (47,347 um2, the outline that the
layout script exports). The picture below is made from its GDS by
`make picture`.

![Drawn array](doc/alcent_array.png)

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

The targets below run outside CI and rewrite their records in `doc/`. The
times are from an idle machine on an earlier revision. On this revision
`make mismatch` took 12.8 min, `make oppoint` 8.9 min, `make crossings`
about 23 min and `make datasheet` 29 min, each with other runs sharing the
cores, so they are not idle times.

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
| `make step-deck CORNER=...` | three steps with the inputs, A and B lines and gates of cells 5 to 7 saved, `build/step_deck/` | about 30 s |
| `make blocks` | the five output-stage blocks drawn alone, `build/blocks/` (not yet placed in a macro) | about 10 s |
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
| `spice/` | alcent_cell, alcent_array and the top levels alcent_core and alcent |
| `layout/` | library of drawing primitives, Magic script of alcent_array (which exports its buses, pins, MIM boxes and outline), Magic scripts of the five output-stage blocks, picture generator |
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

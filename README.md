# ALCENT

ALCENT is a one-dimensional light-spot centroid IP on SKY130. Seven
photodiode inputs feed active-input current mirrors, each of which copies its
photocurrent five times into the tail of a self-cascode PMOS pair. One gate of
every pair sits on its position voltage from a res_high_po divider, the other
on Vout. The pair currents are summed on an NMOS mirror whose output node
integrates the difference, and a unity-gain buffer inside the loop drives
Vout, which settles at the mean of the positions weighted by the input
currents. The core runs in subthreshold from 1.62 to 1.98 V, drawing 136 nA
at typical with one input lit (supply row of the run in section 2).
A test mode steers a 1 nA copy of a bench current into any one input, stepped
by a SystemVerilog sequencer on a tester strobe.

## 1. Block diagram

```
 in1..in7 (photodiodes)                          vref_lo      vref_hi
    |                                               |            |
 +--v------------------ alcent_array --------------v------------v--+
 |  alcent_cell x7                        alcent_divider            |
 |   in -> alcent_opamp -> alcent_follower --(1:5)--> tail          |
 |   p_k ------------> alcent_pair <------------- fb               |
 |   sel_k -> alcent_switch (inj -> in)        outa     outb        |
 +-----------------------------------------------|--------|---------+
   ibias -> alcent_bias (nbias, pbias)           v        v
   itest -> alcent_injector (inj)             alcent_aggregator
   strobe, rst_n -> alcent_sequencer          (C_int on outb)
                    -> sel1..sel7, idle              |
                                              alcent_buffer -> vout (5 pF)
                                                     vout -> fb
```

## 2. Results

The table below is the spec table (`build/signoff/alcent/spec/table.md`) of
`signoff run signoff/alcent.toml` as `.ci/run` ran it on a clean clone of
this change on 2026-12-22. Every figure comes from the schematic netlists with estimated
wire loads, at the three corners tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98,
and the centroid error with 20 mismatch samples at each corner. No layout
has been drawn, so no figure is extracted.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Centroid error, every corner with mismatch | at most 4.5 mV | 1.99 mV | ss_0C_1v62, sample 15 |
| Least step between adjacent positions | at least 0.001 mV | 13.68 mV | ss_0C_1v62 |
| Centroid error at typical without mismatch (stretch) | at most 0.9 mV | 0.73 mV | tt_27C_1v80 |
| Settled tracking error, typical | at most 4.5 mV | 0.76 mV | tt_27C_1v80 |
| Settled tracking error, every corner | at most 4.5 mV | 0.82 mV | ff_70C_1v98 |
| Step between adjacent positions, 10 to 90 % | at most 350 us | 46.3 us | ss_0C_1v62 |
| Input loop phase margin at 10 pA and 1 nA | at least 45 deg | 58.2 deg | ff_70C_1v98 |
| Output loop phase margin with 5 pF | at least 45 deg | 57.6 deg | ff_70C_1v98 |
| Vout error after start-up | at most 4.5 mV | 0.76 mV | ss_0C_1v62 |
| Input node distance from vpd after start-up | at most 20 mV | 3.38 mV | ff_70C_1v98 |
| Supply current, one input lit | at most 500 nA | 136.1 nA | tt_27C_1v80 |
| Test-mode reading, each injection | at most 4.5 mV | 0.76 mV | ss_0C_1v62 |
| Model against transistors | at most 1 mV | not built | |
| Sequencer bench, reset test and flow | | not built | |

The operating point at each corner, the junction current into each input and
each bench's CPU time are in `doc/operating_point.md`. Everything not yet met
or not yet built is listed in `signoff/pending`, which `make test` prints.

## 3. Use

The project needs the tools of this machine image on the path: `signoff`
(the project's sign-off command), xschem, ngspice with XSPICE and Icarus's
d_cosim plug-in, Icarus Verilog, Python 3 and the SKY130 kit in `$PDK_ROOT`
(default `/opt/pdk`).

```
make sim     # netlist and compile, then the tracking bench at typical
make test    # measurement cases, then signoff run on signoff/alcent.toml
```

`make test` is what `.ci/run` calls. Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off. SIGNOFF OPEN means that every failure is on the
pending list, and is not a sign-off.

Further targets: `make oppoint` rewrites `doc/operating_point.md` (about
two minutes), and `make check-measure` runs the measurement scripts of the
benches against the known answers in `tests/cases/`.

## 4. Bench interface

Every bench drives the IP with the values below.

| Pin | Value | Use |
|---|---|---|
| vdd | 1.62 to 1.98 V | supply |
| vref_lo, vref_hi | 0.355 V, 0.445 V through 1 kohm | divider ends, positions 355 to 445 mV on a 15 mV pitch |
| vpd | 0.50 V through 1 kohm | photodiode bias |
| ibias | 1.0 nA into the pin | op-amp tails (31 pA each) and buffer tail (64 nA) |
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
| `rtl/` | alcent_sequencer.sv |
| `tb/` | d_cosim wrapper of the sequencer |
| `benches/` | one ngspice deck a bench, shared measurement scripts in `measure/` |
| `signoff/` | configuration, locked limits, pending list |
| `tests/cases/` | measurement cases with known answers |
| `doc/` | design review, operating point, design failure notes |

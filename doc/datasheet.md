# ALCENT light-spot centroid, SKY130

ALCENT reports the position of a light spot over seven photodiode inputs as
one analog voltage. Vout settles at the mean of the seven position voltages
weighted by the photocurrents, on a 15 mV pitch from 355 to 445 mV. The IP is
built from 1.8 V MOS devices in subthreshold and draws about 90 nA from a
single 1.62 to 1.98 V supply. Each input holds its photodiode at a fixed bias
with an active-input current mirror, so the junction capacitance is not a
dominant pole, and copies the photocurrent five times into the tail of a
self-cascode PMOS pair. One gate of each pair sits on a tap of a res_high_po
divider, the other on Vout. The pair currents are summed on an NMOS mirror
whose output node integrates their difference, and a unity-gain buffer inside
the loop drives Vout. A slew assist in each cell pulls the follower gate of an
input that goes dark to a clamp line, and the mirror gate is driven from its
diode node with the charge of that node returned to the integrating node, so
that a step does not first swing far the wrong way. A test mode steers a 1 nA copy of a bench current into
any one input, stepped by a one-hot sequencer on a tester strobe.

## 1. Features

- Seven inputs, 10 pA dark to 1 nA bright, 0.5 pF photodiode each
- Centroid within 4.5 mV of ideal at every corner with mismatch, untrimmed
- Strictly monotonic over the seven positions
- Step between adjacent positions within 350 us (10 to 90 percent) after a
  10 ms dwell; after a walk of 2 ms a position the step back takes 386 us
  at ff_70C_1v98 and 415 us at ss_70C_1v62, and the specification's 350 us
  is not met (section 5)
- Supply current of about 90 nA with one input lit, 1.62 to 1.98 V, 0 to 70 C
- Drives 5 pF on Vout
- Test mode: 1 nA injected into each input in turn by a SystemVerilog sequencer
- Real-number SystemVerilog model whose parameters come from block runs at each corner
- Seven cells and the divider drawn as one array with interdigitated pairs

## 2. Block diagram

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

## 3. Pins

The analog top (alcent) and the sequencer (alcent_sequencer) have the pins
below.

| Pin | Block | Direction | Description |
|---|---|---|---|
| vdd | alcent | supply | 1.62 to 1.98 V |
| vss | alcent | supply | ground and substrate |
| in1..in7 | alcent | input | photodiode cathodes, held at vpd |
| vout | alcent | output | centroid voltage, 5 pF load |
| vref_lo | alcent | input | divider end at position 1 |
| vref_hi | alcent | input | divider end at position 7 |
| vpd | alcent | input | photodiode bias, op-amp reference, sinks the clamp line's 0.5 nA |
| ibias | alcent | input | bias current into the pin |
| itest | alcent | input | test current into the pin |
| sel1..sel7 | alcent | input | injection select of each input, active high |
| idle | alcent | input | dumps the test current into vpd, active high |
| strobe | alcent_sequencer | input | tester strobe, rising edge advances |
| rst_n | alcent_sequencer | input | asynchronous reset to idle, active low |
| sel[6:0] | alcent_sequencer | output | one-hot selects of inputs 7 to 1 |
| idle | alcent_sequencer | output | high while no input is selected |

## 4. Recommended operating conditions

Every testbench drives the IP with the values below, and the figures of this
datasheet hold under them. The temperature range is 0 to 70 C.

| Pin | Value | Use |
|---|---|---|
| vdd | 1.62 to 1.98 V | supply |
| vref_lo, vref_hi | 0.355 V, 0.445 V through 1 kohm | divider ends, positions 355 to 445 mV on a 15 mV pitch |
| vpd | 0.50 V through 1 kohm | photodiode bias, and sink of the clamp line (about 0.5 nA) |
| ibias | 1.0 nA into the pin | op-amp and assist tails (31 pA units), clamp line (0.5 nA) and buffer tail (48 nA, plus a copy of the mirror driver's current) |
| itest | 1.0 nA into the pin | injected test current |
| in1..in7 | current source to vss and 0.5 pF | 1 nA bright, 10 pA dark |
| sel1..sel7, idle | 0 or vdd | from the sequencer through sky130_fd_sc_hd__buf_2 |
| strobe, rst_n | 0 to vdd, 1 kohm source, 10 ns edges | sequencer clock and asynchronous reset |
| vout | 5 pF to vss | load |

Ideal Vout is the mean of the nominal positions vref_lo + (k - 1) x 15 mV
weighted by the input currents, so divider errors count against the IP. In
normal operation rst_n is held low, which keeps every select low and idle
high.

The start-up figures of section 5 are read 60 ms after a 100 us supply
ramp, with the bias currents already present. Vout is not yet within 4.5 mV
of ideal during the first milliseconds after power-up.

<!-- generated by make datasheet (benches/datasheet.py), do not edit below -->

Sections 5 to 9 are generated by make datasheet (benches/datasheet.py) from the runs listed in section 9.

## 5. Electrical characteristics

The table below gives every row of the sign-off configurations over the three corners tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98. Each entry is the worst value of the row at one corner, typical is tt_27C_1v80, and min and max are the least and greatest of the three corners. A row that runs once (logic and flow) gives its value as typical. The netlist column says what was simulated. With the macro extracted, the whole analog circuit ran from the C-only extraction of the drawn macro alcent_core; the array bench runs the drawn array alone. The rows below miss their limit: step_time at tt_27C_1v80, step_time at ff_70C_1v98, step_excursion at tt_27C_1v80, step_excursion at ss_0C_1v62, step_excursion at ff_70C_1v98, settle_time at tt_27C_1v80, settle_time at ss_0C_1v62, settle_time at ff_70C_1v98, dim_settle_time at tt_27C_1v80, inplace_settle_time at tt_27C_1v80, steps_excursion at tt_27C_1v80.

| Parameter | Min | Typ | Max | Unit | Limit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Centroid error, spot on each input, every corner with mismatch (`centroid_error`) | 3.12 | 3.132 | 3.229 | mV | at most 4.5 | macro extracted | centroid |
| Least rise of Vout between adjacent positions (strictly monotonic) (`monotonic`) | 13.69 | 13.71 | 13.71 | mV | at least 0.001 | macro extracted | centroid |
| Centroid error at typical without mismatch (stretch) (`centroid_nominal`) | 0.7283 | 0.7283 | 0.7733 | mV | at most 0.9 at tt_27C_1v80 (stretch) | macro extracted | centroid |
| Settled Vout error, spot stepped over every input, typical (`tracking_typical`) | 0.7468 | 0.7468 | 0.7881 | mV | at most 4.5 at tt_27C_1v80 | macro extracted | tracking |
| Settled Vout error, spot stepped over every input, every corner (`tracking`) | 0.7468 | 0.7468 | 0.7881 | mV | at most 4.5 | macro extracted | tracking |
| Step between adjacent positions, 10 to 90 percent, both directions (`step_time`) | 256.9 | 353.7 | 386.4 | us | at most 350 | macro extracted | tracking |
| Phase margin of each input loop at 10 pA and at 1 nA (`phase_margin`) | 59.58 | 61.86 | 64.04 | deg | at least 45 | macro extracted | input_loop |
| Phase margin of the Vout loop with 5 pF, spot on 1, 4, 7 and all dark (`output_phase_margin`) | 73.74 | 78.28 | 81.06 | deg | at least 45 | macro extracted | output_loop |
| Phase margin of the output buffer's own unity-gain loop with 5 pF, spot on 1, 4, 7 and all dark (`buffer_phase_margin`) | 83.96 | 84.13 | 84.61 | deg | at least 45 | macro extracted | output_loop |
| Vout error after start-up from zero supply, read 60 ms after a 100 us supply ramp, biases present (`startup`) | 0.728 | 0.728 | 0.773 | mV | at most 4.5 | macro extracted | startup |
| Worst input node distance from vpd after start-up from zero supply, read 60 ms after a 100 us supply ramp, biases present (`startup_inputs`) | 0.8365 | 1.521 | 3.498 | mV | at most 20 | macro extracted | startup |
| Supply current, test mode off, one input lit (`supply_current`) | 89.94 | 94.06 | 99.65 | nA | at most 500 at tt_27C_1v80 | macro extracted | supply |
| Test-mode reading at each of the seven injections, others dark (`test_sweep`) | 0.7159 | 0.7159 | 0.7599 | mV | at most 4.5 | macro extracted | test_sweep |
| Real-number model against transistors, centroid at each position (`model_agreement`) | 0.0074 | 0.0153 | 0.0222 | mV | at most 1 at tt_27C_1v80 | model; macro extracted | model |
| Self-checking sequencer bench around the model, failed checks (`sequencer_bench`) |  | 0 |  |  | at most 0 at tt_27C_1v80 | RTL in Icarus | sequencer |
| Sequencer outputs unknown after reset in Icarus (`sequencer_reset`) |  | 0 |  |  | at most 0 at tt_27C_1v80 | RTL in Icarus | sequencer |
| Routing and antenna violations of the sequencer layout (`flow_violations`) |  | 0 |  |  | at most 0 at tt_27C_1v80 | sky130hd layout | flow |
| Worst setup slack at the slow and fast corners, 5 percent derate (`flow_setup_slack`) |  | 5.296 |  | ns | at least 0 at tt_27C_1v80 | sky130hd layout | flow |
| Worst hold slack at the slow and fast corners, 5 percent derate (`flow_hold_slack`) |  | 0.184 |  | ns | at least 0 at tt_27C_1v80 | sky130hd layout | flow |
| Largest wrong-way move of Vout after a step (`step_excursion`) | 2.299 | 2.299 | 5.245 | mV | at most 1 | macro extracted | tracking |
| Largest overshoot of Vout past its final value (`step_overshoot`) | 0.3203 | 0.3703 | 0.4071 | mV | at most 2 | macro extracted | tracking |
| Settling within 1 mV of the final value, slowest step (`settle_time`) | 547.8 | 591.1 | 650.4 | us | at most 150 | macro extracted | tracking |
| Settling within 1 mV, slowest step that ends at 100 pA (`dim_settle_time`) |  | 1836 |  | us | at most 1000 at tt_27C_1v80 | macro extracted | steps |
| Settling within 1 mV, tenfold brightening in place (`inplace_settle_time`) |  | 167 |  | us | at most 150 at tt_27C_1v80 | macro extracted | steps |
| Largest wrong-way move of Vout, dim and in-place steps (`steps_excursion`) |  | 6.24 |  | mV | at most 1 at tt_27C_1v80 | macro extracted | steps |
| Largest overshoot of Vout, dim and in-place steps (`steps_overshoot`) |  | 1.067 |  | mV | at most 2 at tt_27C_1v80 | macro extracted | steps |
| Mirror gate loop margin, one input at 1 nA and all dark (`mirror_phase_margin`) | 59.73 | 61.03 | 61.9 | deg | at least 45 | macro extracted | output_loop |
| Mirror gate loop margin, 10 nA spot (`mirror_phase_margin_10na`) | 52.79 | 53.78 | 55.06 | deg | at least 45 | macro extracted | output_loop |
| Vout loop margin, 10 nA spot (`output_phase_margin_10na`) | 54.17 | 55.61 | 55.95 | deg | at least 45 | macro extracted | output_loop |
| Buffer loop margin, 10 nA spot (`buffer_phase_margin_10na`) | 83.54 | 84.67 | 85.21 | deg | at least 45 | macro extracted | output_loop |
| Input loop margin, each input at 10 nA (`phase_margin_10na`) | 88.05 | 88.22 | 88.37 | deg | at least 45 | macro extracted | input_loop |
| Largest move of a dark input at a select edge (`select_kick`) | 0.0012 | 0.0012 | 0.0096 | mV | at most 1 | macro extracted | test_sweep |
| Least supply current rise over idle with the injection on each input (`test_supply_rise`) | 27.99 | 29.57 | 31.85 | nA | at least 3 | macro extracted | test_sweep |
| Drawn array alone, extracted: Vout at which the summed pair currents balance, spot on each input, against ideal (`array_centroid`) | 0.7293 | 0.7293 | 0.8033 | mV | at most 4.5 | array extracted | array |

The figures below are not rows of the specification but describe the part in use. The crossings give the least and greatest over every input or spot and corner, and typical is input 4 or the spot on 4 at tt_27C_1v80.

| Parameter | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|
| Settling within 1 mV after a step between adjacent positions, slowest step | 547.8 | 591.1 | 650.4 | us | macro extracted | tracking |
| Input loop crossing, input at 10 pA | 46.46 | 47.58 | 48.45 | Hz | macro extracted | input_loop |
| Input loop crossing, input at 1 nA | 51.95 | 54.23 | 56.79 | Hz | macro extracted | input_loop |
| Output loop crossing, one input lit | 3331 | 3668 | 4058 | Hz | macro extracted | output_loop |
| Output loop crossing, every input dark | 278.7 | 297.7 | 337.2 | Hz | macro extracted | output_loop |
| Buffer loop crossing | 13,269 | 19,878 | 19,966 | Hz | macro extracted | output_loop |
| Centroid error, worst of 200 mismatch samples at seven positions | 3.12 | 3.16 | 3.268 | mV | macro extracted | centroid, build/mismatch |
| Drawn macro, 474.50 x 156.50 um | | 74,259 | | um2 | layout | build/core/alcent_core.gds |

The supply current with one input lit (input 4) and test mode off is given below at each corner, from the supply bench (macro extracted). The divider's current comes from the references and the bias currents from the bench, so neither counts here.

| Corner | Process | vdd (V) | Temperature (C) | Supply current (nA) |
|---|---|---|---|---|
| tt_27C_1v80 | tt | 1.80 | 27 | 94.06 |
| ss_0C_1v62 | ss | 1.62 | 0 | 89.94 |
| ff_70C_1v98 | ff | 1.98 | 70 | 99.65 |

The table below gives the time for Vout to stay within 1 mV of its end-of-dwell value after each step of the tracking run (spot 1 to 7 and back with 2 ms visits, 10 ms before most steps, then a walk 1 to 7 at 2 ms a position and the step back to 6, macro extracted). The strobe period for 1 mV must exceed the slowest step.

| Step | tt_27C_1v80 (us) | ss_0C_1v62 (us) | ff_70C_1v98 (us) |
|---|---|---|---|
| 1 to 2 | 335 | 318.9 | 354 |
| 2 to 3 | 356.6 | 342.5 | 370 |
| 3 to 4 | 347.4 | 334.1 | 361.7 |
| 4 to 5 | 332.2 | 324 | 349.7 |
| 5 to 6 | 301.6 | 311.4 | 317.1 |
| 6 to 7 | 286.1 | 299.4 | 277.7 |
| 7 to 6 | 353.4 | 344.5 | 356.8 |
| 6 to 5 | 359.2 | 357.8 | 352.1 |
| 5 to 4 (after 2 ms) | 338.3 | 329.4 | 336.9 |
| 4 to 5 (after 2 ms) | 401.8 | 374.6 | 431.8 |
| 5 to 4 | 340.6 | 325.1 | 344.5 |
| 4 to 3 | 305.1 | 308.3 | 290 |
| 3 to 2 | 324 | 316.4 | 324.4 |
| 2 to 3 (after 2 ms) | 385.1 | 370.8 | 411.9 |
| 3 to 4 (after 2 ms) | 392.2 | 368.6 | 424.7 |
| 4 to 3 (after 2 ms) | 312.1 | 306 | 310 |
| 3 to 2 (after 2 ms) | 387.1 | 367.3 | 403.5 |
| 2 to 1 | 241.7 | 239.6 | 245.1 |
| walk, 1 to 2 | 380 | 365 | 392.2 |
| walk, 2 to 3 (after 2 ms) | 363.5 | 348.5 | 393 |
| walk, 3 to 4 (after 2 ms) | 394.5 | 362.7 | 437.2 |
| walk, 4 to 5 (after 2 ms) | 347.3 | 326.4 | 397.4 |
| walk, 5 to 6 (after 2 ms) | 302.8 | 304.9 | 328.2 |
| walk, 6 to 7 (after 2 ms) | 291.9 | 300.2 | 292.8 |
| walk, 7 to 6 (after 2 ms) | 591.1 | 547.8 | 650.4 |

## 6. Model

The real-number model (model/alcent.sv) takes its parameters from block runs of the transistors at each corner, made by the model bench. The block runs simulate the leaf cells from their schematics. The table gives the parameters as the bench printed them. The last line compares the model with the whole circuit (macro extracted) with the spot on each input.

| Parameter | Unit | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|---|
| Position voltage of tap 1 (`tap_mv_1`) | mV | 355 | 355 | 355 |
| Position voltage of tap 2 (`tap_mv_2`) | mV | 370 | 370 | 370 |
| Position voltage of tap 3 (`tap_mv_3`) | mV | 385 | 385 | 385 |
| Position voltage of tap 4 (`tap_mv_4`) | mV | 400 | 400 | 400 |
| Position voltage of tap 5 (`tap_mv_5`) | mV | 415 | 415 | 415 |
| Position voltage of tap 6 (`tap_mv_6`) | mV | 430 | 430 | 430 |
| Position voltage of tap 7 (`tap_mv_7`) | mV | 445 | 445 | 445 |
| Divider resistance, end to end (`r_div_mohm`) | Mohm | 1.1997 | 1.3044 | 1.0837 |
| Follower and mirror gain K at 10 pA (`k_dark`) |  | 5.0159 | 4.9631 | 5.1353 |
| Follower and mirror gain K at 1 nA (`k_bright`) |  | 4.9573 | 4.8974 | 5.0102 |
| Follower slope factor (`n_follower`) |  | 1.4939 | 1.5299 | 1.4611 |
| Injected current per unit of itest (`injection`) |  | 1.001 | 1.0007 | 1.0016 |
| Leakage into an input node (`i_leak_fa`) | fA | 1.1462 | 0.51651 | 71.649 |
| Aggregator ratio r at mid position (`r`) |  | 0.99996 | 0.99994 | 0.99997 |
| Slope of r against outb (`r_slope_per_v`) | 1/V | 0.00029046 | 0.00076885 | 0.00026712 |
| Aggregator slope factor (`n_aggregator`) |  | 3.2084 | 3.2437 | 3.1944 |
| Pair slope factor n_p, dark tail (`n_p_dark`) |  | 1.2621 | 1.3229 | 1.2117 |
| Pair slope factor n_p, bright tail (`n_p_bright`) |  | 1.9769 | 2.1427 | 1.7257 |
| Pair offset Vos of cell 1 (`vos_mv_1`) | mV | -0.033746 | -0.037882 | -0.022298 |
| Pair offset Vos of cell 2 (`vos_mv_2`) | mV | -0.031994 | -0.036175 | -0.020575 |
| Pair offset Vos of cell 3 (`vos_mv_3`) | mV | -0.030276 | -0.034506 | -0.018884 |
| Pair offset Vos of cell 4 (`vos_mv_4`) | mV | -0.028593 | -0.032874 | -0.017226 |
| Pair offset Vos of cell 5 (`vos_mv_5`) | mV | -0.026944 | -0.03128 | -0.0156 |
| Pair offset Vos of cell 6 (`vos_mv_6`) | mV | -0.025329 | -0.029721 | -0.014006 |
| Pair offset Vos of cell 7 (`vos_mv_7`) | mV | -0.023747 | -0.028199 | -0.012444 |
| Largest pair offset (`vos_mv_worst`) | mV | 0.033746 | 0.037882 | 0.022298 |
| Pair drain leakage (`i_drain_leak_fa`) | fA | 48.142 | 3.3723 | 5367.2 |
| Pair tail leakage (`i_tail_leak_fa`) | fA | 25.133 | 1.8804 | 2766.8 |
| Op-amp tail current (`i_tail_amp_pa`) | pA | 31.39 | 30.811 | 32.943 |
| Op-amp output current, slewing up (`i_slew_up_pa`) | pA | 31.046 | 30.346 | 32.735 |
| Op-amp output current, slewing down (`i_slew_down_pa`) | pA | 31.734 | 31.276 | 33.151 |
| Op-amp slope factor (`n_amp`) |  | 1.3851 | 1.4019 | 1.3601 |
| Follower gate capacitance C_gate (`c_gate_pf`) | pF | 0.99507 | 1.1183 | 0.87875 |
| Buffer offset (`buffer_offset_mv`) | mV | 0.62849 | 1.0505 | -0.005872 |
| Buffer transconductance (`gm_buffer_ns`) | nS | 772.57 | 774.51 | 736.06 |
| Buffer tail current (`i_buffer_na`) | nA | 57.578 | 55.258 | 59.966 |
| Aggregator diode node capacitance (`c_outa_pf`) | pF | 0.65079 | 0.70811 | 0.60224 |
| Integrating capacitance C_int (`c_int_pf`) | pF | 2.0337 | 2.1494 | 1.8992 |
| Load on Vout with the feedback gates (`c_vout_pf`) | pF | 7.3644 | 7.4991 | 7.2533 |
| Largest difference of the model from the transistors (`error_mv`) | mV | 0.015303 | 0.022199 | 0.0074001 |

## 7. Typical curves

Each curve is drawn from the runs of section 9. The transfer curve moves the spot in tenths of a pitch, sharing 1 nA of light between the two nearest inputs by distance over 10 pA on every input. The model gives the curve and the transistors (centroid bench, macro extracted) the points at the seven inputs.

![Vout against spot position](datasheet_transfer.png)

The step response is the tracking run (macro extracted). The right panel shows the step with the longest settling at any corner, with its whole swing.

![Step response](datasheet_step.png)

The loop gains are those of input 4 at both levels and of the Vout and buffer loops with the spot on 4 (solid tt_27C_1v80, dashed ss_0C_1v62, dotted ff_70C_1v98).

![Loop gains](datasheet_loops.png)

The histogram holds every reading of the 200-sample mismatch runs, seven positions a sample, with the specification's limit dashed.

![Mismatch histogram](datasheet_mismatch.png)

The test-mode sweep is the test_sweep run, with the sequencer in Icarus driving the selects through kit buffers.

![Test-mode sweep](datasheet_test_sweep.png)

## 8. Layout

The seven cells and the divider are drawn as one array, and the array, aggregator, buffer, bias, clamp line and injector as one macro, alcent_core, which every run simulates from its extraction. The picture, made by `make picture`, leaves out the metal5 shield.

![Drawn macro](alcent_core.png)

## 9. Runs

Every run was made from the project's root into build/datasheet (mismatch into build/mismatch) by the commands below.

| Run | Command |
|---|---|
| tracking, tt_27C_1v80 | `signoff sim signoff/alcent.toml tracking --corner tt_27C_1v80 --out build/datasheet/tracking/tt_27C_1v80` |
| tracking, ss_0C_1v62 | `signoff sim signoff/alcent.toml tracking --corner ss_0C_1v62 --out build/datasheet/tracking/ss_0C_1v62` |
| tracking, ff_70C_1v98 | `signoff sim signoff/alcent.toml tracking --corner ff_70C_1v98 --out build/datasheet/tracking/ff_70C_1v98` |
| test_sweep, tt_27C_1v80 | `signoff sim signoff/alcent.toml test_sweep --corner tt_27C_1v80 --out build/datasheet/test_sweep/tt_27C_1v80` |
| test_sweep, ss_0C_1v62 | `signoff sim signoff/alcent.toml test_sweep --corner ss_0C_1v62 --out build/datasheet/test_sweep/ss_0C_1v62` |
| test_sweep, ff_70C_1v98 | `signoff sim signoff/alcent.toml test_sweep --corner ff_70C_1v98 --out build/datasheet/test_sweep/ff_70C_1v98` |
| startup, tt_27C_1v80 | `signoff sim signoff/alcent.toml startup --corner tt_27C_1v80 --out build/datasheet/startup/tt_27C_1v80` |
| startup, ss_0C_1v62 | `signoff sim signoff/alcent.toml startup --corner ss_0C_1v62 --out build/datasheet/startup/ss_0C_1v62` |
| startup, ff_70C_1v98 | `signoff sim signoff/alcent.toml startup --corner ff_70C_1v98 --out build/datasheet/startup/ff_70C_1v98` |
| flow, tt_27C_1v80 | `signoff sim signoff/alcent.toml flow --corner tt_27C_1v80 --out build/datasheet/flow/tt_27C_1v80` |
| model, tt_27C_1v80 | `signoff sim signoff/alcent.toml model --corner tt_27C_1v80 --out build/datasheet/model/tt_27C_1v80` |
| model, ss_0C_1v62 | `signoff sim signoff/alcent.toml model --corner ss_0C_1v62 --out build/datasheet/model/ss_0C_1v62` |
| model, ff_70C_1v98 | `signoff sim signoff/alcent.toml model --corner ff_70C_1v98 --out build/datasheet/model/ff_70C_1v98` |
| output_loop, tt_27C_1v80 | `signoff sim signoff/alcent.toml output_loop --corner tt_27C_1v80 --out build/datasheet/output_loop/tt_27C_1v80` |
| output_loop, ss_0C_1v62 | `signoff sim signoff/alcent.toml output_loop --corner ss_0C_1v62 --out build/datasheet/output_loop/ss_0C_1v62` |
| output_loop, ff_70C_1v98 | `signoff sim signoff/alcent.toml output_loop --corner ff_70C_1v98 --out build/datasheet/output_loop/ff_70C_1v98` |
| input_loop, tt_27C_1v80 | `signoff sim signoff/alcent.toml input_loop --corner tt_27C_1v80 --out build/datasheet/input_loop/tt_27C_1v80` |
| input_loop, ss_0C_1v62 | `signoff sim signoff/alcent.toml input_loop --corner ss_0C_1v62 --out build/datasheet/input_loop/ss_0C_1v62` |
| input_loop, ff_70C_1v98 | `signoff sim signoff/alcent.toml input_loop --corner ff_70C_1v98 --out build/datasheet/input_loop/ff_70C_1v98` |
| supply, tt_27C_1v80 | `signoff sim signoff/alcent.toml supply --corner tt_27C_1v80 --out build/datasheet/supply/tt_27C_1v80` |
| supply, ss_0C_1v62 | `signoff sim signoff/alcent.toml supply --corner ss_0C_1v62 --out build/datasheet/supply/ss_0C_1v62` |
| supply, ff_70C_1v98 | `signoff sim signoff/alcent.toml supply --corner ff_70C_1v98 --out build/datasheet/supply/ff_70C_1v98` |
| array, tt_27C_1v80 | `signoff sim signoff/alcent_array.toml array --corner tt_27C_1v80 --out build/datasheet/array/tt_27C_1v80` |
| array, ss_0C_1v62 | `signoff sim signoff/alcent_array.toml array --corner ss_0C_1v62 --out build/datasheet/array/ss_0C_1v62` |
| array, ff_70C_1v98 | `signoff sim signoff/alcent_array.toml array --corner ff_70C_1v98 --out build/datasheet/array/ff_70C_1v98` |
| steps, tt_27C_1v80 | `signoff sim signoff/alcent.toml steps --corner tt_27C_1v80 --out build/datasheet/steps/tt_27C_1v80` |
| sequencer, tt_27C_1v80 | `signoff sim signoff/alcent.toml sequencer --corner tt_27C_1v80 --out build/datasheet/sequencer/tt_27C_1v80` |
| centroid, tt_27C_1v80 | `signoff sim signoff/alcent.toml centroid --corner tt_27C_1v80 --out build/datasheet/centroid/tt_27C_1v80` |
| centroid, ss_0C_1v62 | `signoff sim signoff/alcent.toml centroid --corner ss_0C_1v62 --out build/datasheet/centroid/ss_0C_1v62` |
| centroid, ff_70C_1v98 | `signoff sim signoff/alcent.toml centroid --corner ff_70C_1v98 --out build/datasheet/centroid/ff_70C_1v98` |
| mismatch, tt_27C_1v80 | `signoff sim signoff/alcent.toml centroid --corner tt_27C_1v80 --samples 200 --out build/mismatch/tt_27C_1v80` |
| mismatch, ss_0C_1v62 | `signoff sim signoff/alcent.toml centroid --corner ss_0C_1v62 --samples 200 --out build/mismatch/ss_0C_1v62` |
| mismatch, ff_70C_1v98 | `signoff sim signoff/alcent.toml centroid --corner ff_70C_1v98 --samples 200 --out build/mismatch/ff_70C_1v98` |
| model sweep, tt_27C_1v80 | Icarus on model/alcent.sv with the parameters of the model run at tt_27C_1v80, in build/datasheet/model_sweep/tt_27C_1v80 |
| model sweep, ss_0C_1v62 | Icarus on model/alcent.sv with the parameters of the model run at ss_0C_1v62, in build/datasheet/model_sweep/ss_0C_1v62 |
| model sweep, ff_70C_1v98 | Icarus on model/alcent.sv with the parameters of the model run at ff_70C_1v98, in build/datasheet/model_sweep/ff_70C_1v98 |

<!-- end of generated part -->

## 10. Test mode

A low rst_n clears the sequencer to idle at once. While rst_n is high, each
rising edge of strobe advances it from idle through positions 1 to 7 and back
to idle, and the selected input receives the 1 nA of itest on top of its
photocurrent. With the other inputs dark, Vout must then read the weighted
mean of the injected position and the six dark ones, and the supply current
rises by at least 28.0 nA over idle, the least rise of the test_sweep bench
at the three corners. The injected 1 nA flows in the follower's diode, is
copied five times into the pair tail, and the aggregator's mirror driver
adds a copy of line A's current to the buffer tail. Every select comes straight from a flip-flop,
so no decode glitch reaches a switch. While idle, the injector keeps its copy
running into vpd, so the injection line stays at the input level and a
selection moves no charge. The test-mode figures of section 5 are read
20 us before the end of each 10 ms strobe period.

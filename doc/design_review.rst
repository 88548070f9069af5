.. ----------------------------------------------------------------------
.. design_review.rst: plan review findings and their cover
.. ----------------------------------------------------------------------

=====================
ALCENT design review
=====================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was recomputed or checked
against the kit's model files, and the plan was changed as stated. The table
gives each failing case, its severity, the fix and the row or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pair offset taken with too small a matching constant. With 5.86 mV um
       for pfet_01v8 a 50 um2 pair has 1.17 mV sigma, and the centroid at an
       end position reaches 5.4 mV at 3.4 sigma.
     - high
     - Source-side pair devices and aggregator devices at least 200 um2
       each, the 1:5 mirror term carried, budget taken at 3.4 sigma
       (3.6 mV in all). Mismatch runs of the pair and the aggregator alone
       record their sigma.
     - centroid_error, 20 samples a corner
   * - R2
     - The seven feedback gates loaded the integrating node, and the step
       from position 7 back to 6 at ff, 70 C took 313 to 368 us.
     - high
     - A unity-gain buffer inside the loop drives Vout. The integrating node
       is outb with its own 2 pF. The 1:5 mirror gate stays at or below
       0.1 pF.
     - step_time, output_phase_margin
   * - R3
     - Start-up and dwell were read before the slew-limited input loops had
       settled, and a cell that never starts moves Vout by only 3 mV.
     - medium
     - 10 ms dwell, start-up read at 60 ms, and the row startup_inputs
       (every input within 20 mV of vpd).
     - startup, startup_inputs, tracking, test_sweep
   * - R4
     - The default gmin of 1e-12 S adds 1.5 pA to each 10 pA dark input and
       hides about 0.3 mV of end-position error.
     - medium
     - gmin = 1e-15 S and abstol = 1e-15 A in the configuration's spice
       options. The operating-point table reports the junction current into
       each input.
     - every row; operating-point table
   * - R5
     - Run time left out extraction and the cost of planted faults.
     - medium
     - The aggregator fault is aimed at tracking_typical (one run). Each
       bench's CPU time is measured at one corner.
     - CI time of each landing; operating-point table
   * - R6
     - Once the array is drawn its wire estimates leave, and the rows would
       run on a schematic with neither estimated nor extracted wiring.
     - medium
     - The array's layout key and C-only extraction go into the
       configuration in the same change that deletes its cw_* capacitors.
     - netlist column of the run's values table
   * - R7
     - At ff, 70 C, 1.98 V the op-amp output can fall out of saturation
       before it reaches the follower gate of a dark input.
     - high
     - VGS of the follower at 10 pA plus VGS of the op-amp pair at 15 pA at
       least 0.12 V at ff, 70 C: a narrow, long follower and an op-amp pair
       sized for about 0.3 V at ss, 0 C.
     - startup_inputs at ff; loop gain at 1 Hz printed by input_loop
   * - R8
     - A cell that goes dark is cut off for up to 10 ms, because its node
       discharges at 18 mV/ms and the op-amp slews at 31 mV/ms.
     - high
     - 10 ms dwell in tracking and test_sweep, the error printed at the end
       of each dwell, and the slew carried in the model.
     - tracking, test_sweep. The model slews its follower gates at
       i_amp / C_gate from the model bench's block runs. model_agreement
       compares settled values only and does not exercise the slew.

2. Changes during design
========================

The changes below were made while the blocks were sized. None touches a
limit, and each is covered by the rows already listed.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - Aggregator and injector sides are self-cascodes (W = 12 um,
       L = 20 um under W = 24 um, L = 1 um in the aggregator)
     - A plain mirror at the kit's longest bin (L = 20 um) moved the
       centroid by about 0.6 mV at ff, 70 C through the drain difference
       of outa and outb.
     - centroid_error, tracking, test_sweep
   * - outa carries about 1.6 pF instead of at most 1 pF
     - 200 um2 and more for each aggregator device, as R1 requires, cannot
       go with less. The mirror pole sits near C_int / C_outa times the
       integrator crossing, and its pole-zero pair costs at most about
       20 degrees.
     - output_phase_margin (57.6 degrees at worst)
   * - Supply current about 136 nA at typical instead of the planned 71 nA
     - The PMOS diode that makes pbias carries its own 64 nA from vdd.
     - supply_current (limit 500 nA)
   * - alcent_core between alcent and the array
     - sense1..sense7 and fb are brought out on one netlist, so that the
       loop benches break each loop on the same circuit that the other
       benches close at alcent.
     - input_loop, output_loop
   * - Cascodes M8 and M9 over both aggregator sides, biased from a
       low-VT diode on the mirror gate
     - With the mirror gate driven, outa sits 0.3 V above outb, and the
       self-cascodes' lower devices (about 75 mV across them) made the
       ratio 0.23 percent low, which raised the systematic error at
       typical from 0.72 to 0.86 mV at every position. With the
       cascodes it is 0.726 mV again.
     - centroid_nominal, centroid_error
   * - C2 swept again with the cascodes in, and kept at 25.5 um
     - The tracking bench at three corners gave a worst wrong-way move of
       7.40, 7.37 and 9.02 mV at 24.5, 25.5 and 26.5 um, against 5.83 mV
       without the cascodes.
     - step_excursion (open)
   * - A floor of 40 nbias units (about 1.2 nA) on the mirror-gate
       driver, and C2 at 27 um
     - The driver's current scales with line A, so at 100 pA the
       charge-return drive lagged outa and a tenfold brightening in place
       moved Vout 10.16 mV. With the floor the step bench gives 5.94 mV,
       the in-place settling 146.4 us and the overshoot 1.13 mV, and the
       tracking bench's worst wrong-way move falls to 4.78 mV, for 2.4 nA
       of supply (fifteen attempts in the failure note on the in-place
       step).
     - steps_excursion (open), inplace_settle_time, steps_overshoot,
       step_excursion (open), supply_current

3. Review after the first landing
=================================

The landed circuit was read and run again, with 200 mismatch samples a
corner and the off-CI crossings, before the array was drawn. The findings
below were closed while the array was drawn. The findings on the model and
the faults (V5, V7 and V8) are listed in section 5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The buffer is a unity-gain OTA inside the output loop, and only the
       outer loop was broken, so a buffer ringing with 5 pF and the seven
       pair gates would have passed every row.
     - high
     - The buffer's inverting input is a port, brought out of alcent_core
       and tied to vout in alcent. output_loop breaks it with a second pair
       of probes and reads the margin at the falling crossing.
     - buffer_phase_margin (85.6 deg worst, ff_70C_1v98)
   * - V2
     - The divider's resistor bodies sat on lo, while the drawn strip lies
       over the substrate.
     - low
     - alcent_divider has a vss port for the bodies, and its end dummies
       are shorted to lo and hi, as drawn.
     - LVS of the array, array_centroid
   * - V3
     - Twenty samples a corner hid the mismatch tail (3.32 mV worst in 200
       samples at ss_0C_1v62).
     - medium
     - ``make mismatch`` runs 200 samples a corner on the extracted array
       and writes ``doc/mismatch.md``.
     - that record (2.91 mV worst, ss_0C_1v62, on commit 7245326),
       centroid_error
   * - V4
     - The 10 to 90 percent time hid a wrong-way start, an overshoot and
       about 300 us to settle within 1 mV at ss.
     - medium
     - tracking prints the time to settle within 1 mV of the end-of-dwell
       value for each step (settle_us). No row is locked on it.
     - tracking, printed figures
   * - V6
     - The operating-point bench read device currents by schematic paths,
       which the flat extraction does not have.
     - medium
     - ``make oppoint`` runs on the schematic (``--schematic``). Every
       other bench probes nets and ports only.
     - ``make oppoint``, every extracted row

4. Cases from a second review of the plan
=========================================

The case below was found by reading the plan, and held when simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A chip whose input 4 is dead (switch open or cell cut off) reads
       exactly position 4 when input 4 is selected, because the six dark
       inputs then weigh the positions around it evenly. The test sweep
       passed it with 1.3 to 1.7 mV of error at every corner.
     - high
     - test_sweep also averages the supply current over the last 5 ms of
       each dwell and prints its rise over idle at each position. An
       injected 1 nA raises it by at least 28.0 nA: 1 nA in the
       follower's diode, five copies in the pair tail, and a copy of line
       A that the aggregator's mirror driver adds to the buffer tail.
     - test_supply_rise (at least 3 nA, a row of the project's own), the
       planted fault dead_select (sel4 of the core wired to vss), which it
       catches at every corner, and the supply_rise cases of
       ``tests/cases/``

5. Findings on the model and the faults
=======================================

The three findings below were closed with the model and the planted faults.
Each run named is a ``signoff sim`` run at the corner given, with the seven
cells and the divider on the C-only extraction of the drawn array and the
other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V5
     - A compensation fault planted in the op-amp schematic alone leaves the
       extracted array with its full 1 pF MIM, so input_loop would not see
       it.
     - high
     - The patch cuts C1 from 22 x 22 um to 7 x 7 um in both the op-amp
       schematic and the layout script, and the fault's build step remakes
       the netlists, the LVS netlist and the layout.
     - The fault compensation, caught by phase_margin. input_loop under the
       patch read 21.5, 23.1 and 19.8 deg at tt_27C_1v80, ss_0C_1v62 and
       ff_70C_1v98, against 62.0, 64.3 and 59.2 deg clean.
   * - V7
     - The ideal weighted mean lies within 0.73 mV of the transistors, so
       model_agreement alone passes a model with no block parameter.
     - high
     - The model carries the tanh split with a slope factor for the dark
       and the bright tail, and takes every parameter from block runs at
       its corner, C_gate from the op-amp with its follower (0.995 pF at
       typical) and the op-amp tail from the op-amp run (31.4 pA). The
       bench prints the model's and the circuit's own deviation from ideal
       at each position.
     - model_agreement and the project's goal of 0.3 mV on it. The model
       bench read 0.014, 0.024 and 0.007 mV at the three corners, and at
       tt_27C_1v80 the deviation at position 1 was 0.705 mV in the model
       against 0.690 mV in the circuit, and at position 7 -0.739 against
       -0.724 mV (``doc/model.md``). With the tanh replaced by a straight
       line the error rose to 0.96 mV.
   * - V8
     - Extra width on the aggregator's upper device moves r by about
       1 percent, which tracking_typical cannot see.
     - medium
     - The fault draws the lower output device M3 (L = 20 um) at W = 15 um
       instead of 12 um.
     - The fault aggregator_width, caught first by tracking_typical
       (11.78 mV under the patch against 0.76 mV clean, tt_27C_1v80) and
       now by centroid_error (13.2 mV at worst under the patch in the
       clean-clone run of commit 31d1bdb, against 2.26 mV clean). The model's
       printed r moved from 1.0003 to 1.2424 in the same patched copy
       (``doc/fault_aggregator.md``).

6. Review once the specification was built
==========================================

The built design was read and run again after the model, sequencer, flow
and datasheet landed. Every row held, and these findings were taken up in
the next revision. Figures are from ``make test`` on this revision, with
the array extracted, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Step between adjacent inputs: Vout first moved 15 to 26 mV the wrong
       way and overshot 9 to 16 mV, because outa (1.84 pF) fell with the
       dip in total pair current and its charge left outb through the
       mirror.
     - High
     - Mirror gate driven by a low-VT follower from outa, whose drain load
       returns the charge of outa to outb through a 1.3 pF MIM; 0.5 pF
       on outa for the gate loop. With the 2 ms dwells and reversals
       counted, the wrong-way move is 4.24 to 7.37 mV over the corners
       and the overshoot 0.94 mV at worst (clean-clone run of commit
       dcd4050); the move is open.
     - step_excursion and step_overshoot (tracking), mirror_phase_margin
       (output_loop); the excursion row is in ``signoff/pending``
   * - W2
     - The cell that goes dark left a 1/t tail of about 24 fC, so the 1 mV
       settling took 260 to 595 us.
     - High
     - Slew assist in each cell (alcent_assist) that pulls the follower
       gate to a clamp line made by follower replicas (alcent_clamp); 3 um2
       mirror units. Settling is now 361 to 422 us with the 2 ms dwells
       (clean-clone run of commit dcd4050), above the 150 us row.
     - settle_time and its goal (tracking), in ``signoff/pending``
   * - W3
     - step_time's 10 percent crossing fell after the wrong-way swing, so
       the row read 12 us for a step that settled in 595 us.
     - Medium
     - tracking prints the wrong-way move, the overshoot and the settling
       of each step from the step instant (``step_response.ctl``).
     - Known-answer cases ``step_wrong_way``, ``step_never_settles``,
       ``step_clean``, ``step_down`` and ``step_no_samples``
   * - W4
     - 64.8 nA of the 136 nA supply was the diode that made pbias, and the
       buffer's 1:64 copy rested on two channel lengths.
     - Medium
     - pbias diode at 8 nA, one 2/2 PMOS unit against eight in the buffer
       tail, sunk by 232 units of the ibias diode's own 1/4 unit. With the
       assists, the gate driver, the light-scaled buffer tail and the
       aggregator's cascode bias the supply is 88.0 nA at typical.
     - supply_current and its goal of 100 nA; ``make crossings`` also
       runs ibias at 0.7 and 1.3 nA
   * - W5
     - Each select line ran beside its own input (1.35 fF) and across the
       1:5 mirror gates (0.68 fF).
     - Medium
     - Selects at the cell's far margin behind a vpd track: 0.037 fF to
       in_k and under 0.01 fF to the mirror gate in the extraction. The
       kick on the selected input itself is not separated from its
       injection and is not in the figure.
     - select_kick (test_sweep), 0.0094 mV at worst
   * - W6
     - The op-amp's pair and load had no dummies and opposite current
       directions, the mirror diode sat off the tail centroid, the end
       cells had no neighbour and fb ran beside nbias.
     - Low
     - Dummies and one current direction in the op-amp, the diode third of
       six units with 3 um of well margin (still 1.2 um from the tail
       centroid, as a single row of six allows), an end strip beyond cells
       1 and 7, and a vss track between fb and nbias (fb to nbias 0.027 fF).
     - DRC, LVS and array_centroid of ``signoff/alcent_array.toml``

7. Review of the plan beyond the specification
==============================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A slew assist on the node error keeps current at balance and would
       take the input loop at 10 pA to about 20 degrees.
     - High
     - The assist's trip node sits at vdd at balance, senses through
       sense_k only and stops at the clamp line. phase_margin reads 59.4
       degrees at worst, at 10 pA and 1 nA, with the assist in every cell.
     - phase_margin and phase_margin_10na (input_loop)
   * - X2
     - A small aggregator device breaks the mismatch budget.
     - High
     - The lower devices keep 12/20 um (240 um2). Speed comes from the
       driven gate, not from smaller devices.
     - centroid_error (20 samples a corner); ``make mismatch`` (200
       samples a corner) gives 3.27 mV at worst, at ss_0C_1v62, on the
       extracted macro of commit 70178f4
   * - X5
     - With C_int of 2.3 pF the output loop alone needs 120 to 135 us to
       reach 1 mV.
     - Medium
     - C_int is C1 (0.29 pF) and the charge-return C2 (1.46 pF) with
       wiring, so the integrator's time constant is 36 to 42 us, not the
       25 us planned: C2 is sized against outa, which the gate loop needs.
       The loop's crossing scales with the light, so the buffer tail
       follows it too (48 nA fixed and a copy of the gate driver's
       current). The output margin is then 48.5 degrees or more with a
       10 nA spot and 70.7 or more with one input at 1 nA (clean-clone
       run of commit dcd4050).
     - output_phase_margin and output_phase_margin_10na (output_loop);
       the time constant is in ``signoff/pending``

8. Review after the first step work
===================================

Each case below was found on the landed revision with the tracking runs at
three corners, a step run that saved the internal nodes, balance runs with
mismatch draws and the extracted array. Where the fix is the two-way gate
assist, the case stays open with that assist in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - At ff_70C_1v98 and ss_0C_1v62, in one mismatch draw in 26, the
       assist of a dark cell stays on at balance: the shared clamp line
       holds its follower at about 15 pA, above the 10 pA dark current.
     - High
     - Not built yet. The two-way assist stops its pull-down at a floor
       of 0.5 to 1 times the dark current and shares no line between
       cells.
     - Open (``signoff/pending``, two_way_assist); a row on the assists
       at balance comes with the assist
   * - Y2
     - The assist's trip node swings 1.2 V on about 125 pA and acts 250 to
       500 us after the step, after the 1 mV point.
     - High
     - Not built yet. A regenerative detector that decides within 10 us.
       A detector of the dead band and offset asked for was not found at
       0.5 nA a cell (``doc/failures/detector_speed_offset.md``).
     - settle_time and step_excursion, both open
   * - Y3
     - Settling after a 6 ms dwell takes 451 to 461 us, against 257 to
       362 us after 10 ms.
     - Medium
     - tracking also steps after a 2 ms dwell, and settle_us covers
       those steps.
     - settle_time (tracking)
   * - Y4
     - Reversals of up to 4.2 mV in the middle of a step are not counted.
     - Medium
     - step_excursion takes every move against the step's direction from
       the running extreme, with a known-answer case of a mid-step
       reversal.
     - step_excursion; ``make check-measure``
   * - Y5
     - trip_k couples 0.52 fF into sense_k, about 1.8 mV a trip edge.
     - Medium
     - The detector pair is turned, its input gate contacted from the
       south end away from the drain's exit, with 3 um of well clearance
       on both sides, and its contacts cover a centred quarter of its
       width. Trip now couples 0.090 fF into sense and 0.123 fF into the
       gate (``signoff extract`` on this revision), against 0.1 fF asked
       for.
     - Extraction of the array; the rest is open in ``signoff/pending``
   * - Y9
     - The attempts behind the pending step rows came from a step deck
       that was not in the project.
     - Medium
     - The internal-node step deck is ``benches/step_nodes.sp``, run by
       ``make step-deck``. The recorded attempts name it, the corner and
       the change.
     - ``doc/failures/step_wrong_way_swing.md``,
       ``doc/failures/dark_cell_tail.md``
   * - Y10
     - The aggregator fault reran tracking_typical for 286 s.
     - Low
     - The fault is aimed at centroid_error, a static bench.
     - Planted faults below

9. Review of the two-way gate assist plan
=========================================

These cases were worked by hand from the plan's values before the assist
was designed. The assist is not built, so none of its fixes is in the
circuit. The step bench (``benches/steps.sp``) already runs the dim and
in-place cases on the present circuit, and its rows are open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - A one-rate pull-up of 3 to 5 nA overruns the gate by 30 to 50 mV
       at release, so the input settles near the upper band edge and the
       two directions chatter.
     - High
     - A two-rate pull-up, with the gate's overrun at release under
       (band - 3.6 sigma) / kappa.
     - Open: step_overshoot and step_excursion; the 100 pA steps of the
       step bench (dim_settle_time, 1925 us against 1000 us at typical)
   * - Z2
     - The dark-going input passes +30 mV only after 31 to 33 us, and a
       linear detector at 0.5 nA decides in about 25 us.
     - High
     - A regenerative trip on a band of about 15 mV, with a 40 us dead
       time in the budget.
     - Open: ``make detector-ramp`` runs three detector candidates with
       24 mismatch samples a corner. None reached the band and the
       decision time together (six sigma 25 to 76 mV, 26 to 223 us), so
       the assist and its ramp row are not built.
   * - Z3
     - A tenfold drop of light in place drives the lit cell to the floor.
     - High
     - The pull-down is a copy of the follower's own current.
     - Open: tenfold steps in place on inputs 1 and 4 in the step bench
       (steps_excursion 5.94 mV at typical; inplace_settle_time and
       steps_overshoot met with the driver floor)
   * - Z4
     - A pull-up on a dark cell throws its input past the other band edge,
       and the cell can cycle every few milliseconds.
     - High
     - A floor at 0.5 to 1 times the dark current, sourcing at least twice
       the op-amp tail, and the slow rate on dark cells too.
     - Open: the row on the assists at balance, from a transient with
       mismatch draws
   * - Z5
     - A drive set for 1 nA outruns a dim or dark input.
     - High
     - No drive may move the gate faster than the input can follow at the
       cell's own current.
     - Open: the cases of Z1, Z3 and Z4

10. Review of the drawn macro
=============================

These cases concern the whole macro, alcent_core, which places the array
and the output stage in one layout (``layout/alcent_core.tcl``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X3
     - Once the macro is extracted, the aggregator fault that edits only
       the schematic leaves the simulated aggregator unchanged, and is
       missed.
     - High
     - The patch widens M3 in the schematic and its fingers in the
       aggregator script (3.0 to 3.75 um, 12 to 15 um), and its build
       remakes the netlists, the LVS netlists and the macro. The widened
       block grows 5.5 um downward, and the macro script moves the blocks
       below it. That layout was checked clean by DRC and LVS once, on a
       copy of the project.
     - centroid_error catches the fault on the extraction (planted faults
       below)
   * - Y6
     - The selects leave the array toward the photodiode row.
     - Medium
     - The selects run south through the divider edge to the macro's
       south edge, where vref_lo, vref_hi, itest, idle, ibias, vpd, vout,
       vdd and vss also leave. Only in1..in7 and sense1..sense7 face north,
       past a substrate strip on vss along the whole north edge.
     - The pin places in the LEF of alcent_core and alcent, judged by the
       lef check of ``signoff/alcent_core.toml``
   * - Y7
     - A solid metal5 shield loads the MIM plates and breaks a density
       rule.
     - Medium
     - The shield covers the macro but is open over every MIM, the seven
       op-amp capacitors and the aggregator's three, with 1.5 um of
       overlap. The openings leave only 6 percent of the macro clear of
       metal5, where the kit's rule m5.pd.1d asks at least 24 percent of a
       chip to be clear. That rule is taken over the whole chip and is not
       run on a block, and it stays open in ``signoff/pending``
       (metal5_density). The shield still adds 37 fF to outa, outb and fb
       and 15 fF to each follower gate, and costs the in-place step about
       15 us (``doc/failures/inplace_settle_extracted.md``).
     - DRC of alcent_core; its extraction, which every whole-circuit bench
       simulates; the density is open
   * - S1
     - After a 2 ms walk the step back from 7 misses 350 us, and a
       balanced lit cell dimmed tenfold overshoots 11.7 mV.
     - High
     - None found: five assist variants met the walk or the dimming, not
       both.
     - Open: tracking, dim deck (``doc/failures/walk_step_time.md``)

11. Planted faults
==================

Each fault is a patch in ``tests/faults/`` that the sign-off applies to a
copy of the project, and must turn the row named below from met to failed.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Fault
     - Slip
     - Caught by
   * - divider_tap
     - Tap p4 of the drawn divider strapped between the second and third
       legs of R4, so that R3 and R4 differ by 20 percent.
     - LVS of alcent_array (``signoff/alcent_array.toml``)
   * - dead_select
     - sel4 of the core wired to vss in the top level, so input 4 is never
       injected.
     - test_supply_rise
   * - compensation
     - The op-amp's compensation capacitor at a tenth of its value, in the
       schematic and the layout script.
     - phase_margin
   * - aggregator_width
     - The aggregator's lower output device 15 um wide instead of 12 um,
       in the schematic and the layout script.
     - centroid_error
   * - buffer_input_line
     - The macro script takes the buffer's input to the outa track
       instead of outb.
     - LVS of alcent_core (``signoff/alcent_core.toml``)
   * - sequencer_idle
     - The sequencer's idle term also takes sel[6], so the strobe after
       position 7 leaves a state with neither a select nor idle.
     - sequencer_bench

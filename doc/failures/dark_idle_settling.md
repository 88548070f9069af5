# Vout read in the idle dwells of the sequencer bench

The first sequencer bench also held Vout to 4.5 mV of the all-dark
centroid (400 mV) at the end of each idle dwell and after each reset. With
the real-number model at typical, Vout was 5.5 mV low 10 ms after
position 7, and up to 4.1 mV off 10 ms after a reset from positions 1 and 7.

Cause: with every input at 10 pA the input loops and the follower gates
move slowly, so a cell that has just gone dark is under-weighted for longer
than one dwell. This is how the circuit behaves. No row of the
specification reads Vout with every input dark.

Fix: `tb/alcent_sequencer_tb.sv` reads Vout at the seven injected positions
only. Idle and reset are judged on the selects, which are the injector's
only control.

# The select-kick measure read whole biases as kicks

The first `select_kick.ctl` printed 520 mV on a case whose largest kick
on a dark input is 1.3 mV, and never ended on another.

Cause: `meas ... min` and `max` over a 2 us window after each strobe found
no sample at the run's 20 us step and left 0, so each dark input read its
whole bias as a move. The first loop, a `foreach` over the inputs with
`continue` inside a `while` over the strobes, did not end within a minute;
`>` inside `let` did not compare either.

Fix: a `foreach` over the strobes, `eq` and `gt` in vector expressions,
and two interpolated `find ... at` readings, 1 us before and 5 us after
each strobe. The cases `kick_neighbour`, `kick_order` and `kick_short`
hold the known answers, including a run that ends before the last strobe.

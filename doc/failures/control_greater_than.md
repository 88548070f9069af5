# A comparison in a let statement was read as a redirection

The first settling measurement failed on every case with 'RHS "(abs(v(vout)
- vfinal) & inside" invalid'.

Cause: in ngspice's control language a `>` inside `let` is taken as output
redirection, so the comparison and the rest of the line were lost. Only
`if` and `while` conditions read `>` as a comparison.

Fix: `benches/measure/settle_time.ctl` compares vectors with `gt`, as
`selects.ctl` does with `ge` and `le`.

# A sourced measurement script replaced the bench circuit

After the first call of a shared measurement script, every `alter` in the
loop benches failed with "no such device", and the second and later loop
measurements read nothing.

Cause: ngspice's `source` reads the script as a netlist of its own, with an
empty circuit that becomes the current one.

Fix: each script in `benches/measure/` ends with `remcirc`, which removes its
empty circuit and makes the bench's circuit current again. The case
`tests/cases/loop_rerun.sp` alters the circuit between two measurements.

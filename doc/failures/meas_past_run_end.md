# Supply mean past the end of the run read as zero

The first known-answer case of the supply-rise measurement stopped its run
at 73 ms, before the idle window at 77 to 82 ms. The measurement then read
every position's rise as the whole supply current, 136 nA, and would have
passed test_supply_rise.

Cause: `meas tran ... avg` with both limits past the end of the run
returns 0 without an error, so the check for a failed measure never saw
one, and an idle current of 0 made each dwell look like a rise.

Fix: `benches/measure/supply_rise.ctl` treats a mean that is not negative,
or a window that ends after the last time point, as a missed reading
(-1e6). The case `tests/cases/supply_rise_short.sp` holds that answer.

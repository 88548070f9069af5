# Periodic strobe edges moved by about 1 us

With the tester strobe as a periodic PULSE source, ngspice 45 stepped over
the corners of some edges tens of milliseconds into the run, and those
strobe edges arrived about 1 us late. The same happened in a deck with no
digital parts.

Fix: the test_sweep bench writes strobe and reset as PWL sources with 10 ns
edges at fixed times.

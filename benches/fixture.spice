* ----------------------------------------------------------------------
* fixture.spice: bench references and bias currents
* ----------------------------------------------------------------------

* Each voltage reference leaves the bench through 1 kohm, the output
* impedance of a buffered bench reference. The bias currents come from a
* bench rail of their own, so that they never count in the IP's supply.
* The crossings record moves ibias with --at ibias_dc.
.param ibias_dc = 1n

.subckt bench_references vref_lo vref_hi vpd ibias itest vss
vlo    nlo    vss dc 0.355
vhi    nhi    vss dc 0.445
vpdb   npd    vss dc 0.50
rlo    nlo    vref_lo 1k
rhi    nhi    vref_hi 1k
rpd    npd    vpd     1k
vrail  nrail  vss dc 1.8
ibias  nrail  ibias   dc {ibias_dc}
itest  nrail  itest   dc 1n
.ends bench_references

* Test mode off: every select low and idle high, each through 1 kohm as
* from a tester driver
.subckt bench_test_off sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd vss
rsel1 vss sel1 1k
rsel2 vss sel2 1k
rsel3 vss sel3 1k
rsel4 vss sel4 1k
rsel5 vss sel5 1k
rsel6 vss sel6 1k
rsel7 vss sel7 1k
ridle vdd idle 1k
.ends bench_test_off

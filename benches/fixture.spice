* ----------------------------------------------------------------------
* fixture.spice: bench references and bias currents
* ----------------------------------------------------------------------

* Each voltage reference leaves the bench through 1 kohm, the output
* impedance of a buffered bench reference. The bias currents come from a
* bench rail of their own, so that they never count in the IP's supply.
.subckt bench_references vref_lo vref_hi vpd ibias itest vss
vlo    nlo    vss dc 0.355
vhi    nhi    vss dc 0.445
vpdb   npd    vss dc 0.50
rlo    nlo    vref_lo 1k
rhi    nhi    vref_hi 1k
rpd    npd    vpd     1k
vrail  nrail  vss dc 1.8
ibias  nrail  ibias   dc 1n
itest  nrail  itest   dc 1n
.ends bench_references

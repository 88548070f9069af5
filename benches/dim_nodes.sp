ALCENT balanced dim deck, a lit cell dimmed tenfold in place
* ----------------------------------------------------------------------
* dim_nodes.sp: tenfold in-place drop from a balanced input loop
* ----------------------------------------------------------------------

.include spice/alcent.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 {vdd}
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Test mode off
xoff sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd 0  bench_test_off

* 1 nA on input 1, dimmed to 100 pA at 1 ms for 5 ms, 1 us edge. The
* operating point holds the spot on 1, so the input loop of cell 1 starts
* balanced, unlike the step bench, where it has been lit for 5 ms.
i1 in1 0 pwl(0 1n 1m 1n 1.001m 100p)
i2 in2 0 dc 10p
i3 in3 0 dc 10p
i4 in4 0 dc 10p
i5 in5 0 dc 10p
i6 in6 0 dc 10p
i7 in7 0 dc 10p
cpd1 in1 0 0.5p
cpd2 in2 0 0.5p
cpd3 in3 0 0.5p
cpd4 in4 0 0.5p
cpd5 in5 0 0.5p
cpd6 in6 0 0.5p
cpd7 in7 0 0.5p

* Device under test and its load
xdut vdd 0 in1 in2 in3 in4 in5 in6 in7 vout vref_lo vref_hi vpd ibias itest
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle  alcent
cload vout 0 5p

.control
* The gate and trip are nets of the extracted macro
save v(vout) v(vpd) v(in1) v(xdut.xcore.xarray_x1_gate) v(xdut.xcore.xarray_x1_xast_trip)
+ v(xdut.xcore.clamp)
tran 2u 6m 0 2u
set wr_singlescale
set wr_vecnames
wrdata dim_nodes.txt v(vout) v(vpd) v(in1) v(xdut.xcore.xarray_x1_gate)
+ v(xdut.xcore.xarray_x1_xast_trip) v(xdut.xcore.clamp)

* Input 1 against vpd at the drop, in mV
let vpd_at_step = -1
let vin = -1
meas tran vpd_at_step find v(vpd) at=0.98e-3
meas tran vin find v(in1) at=0.98e-3
let offset_mv = (vin - vpd_at_step) * 1e3
if vin < 0
  echo "dim_nodes: no reading of in1 at 0.98 ms"
  let offset_mv = 1e6
end
echo "in1_at_step_mv = $&offset_mv"

* Settling within 1 mV of the end, held for the last 1 ms, and the
* wrong-way move and overshoot
let tstep = 1e-3
let tend = 6e-3 - 20e-6
let vfinal = -1
meas tran vfinal find v(vout) at=$&tend
if vfinal < 0
  echo "dim_nodes: no reading at $&tend s"
  let vfinal = 1e3
end
let band = 1e-3
let hold = 1e-3
source benches/measure/settle_time.ctl
source benches/measure/step_response.ctl
echo "settle_us = $&settle"
echo "excursion_mv = $&excursion"
echo "overshoot_mv = $&overshoot"

.endc
.end

ALCENT walk deck, internal nodes through a 2 ms walk and the step back
* ----------------------------------------------------------------------
* walk_nodes.sp: Vout, inputs, gates and trips over a 2 ms walk
* ----------------------------------------------------------------------

.include spice/alcent.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 {vdd}
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Test mode off
xoff sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd 0  bench_test_off

* Spot on 1, then 2 to 7 for 2 ms each and back to 6 for 10 ms, 1 us
* edges. The operating point holds the spot on 1, so the walk starts
* settled.
i1 in1 0 pwl(0 1n 2m 1n 2.001m 10p)
i2 in2 0 pwl(0 10p 2m 10p 2.001m 1n 4m 1n 4.001m 10p)
i3 in3 0 pwl(0 10p 4m 10p 4.001m 1n 6m 1n 6.001m 10p)
i4 in4 0 pwl(0 10p 6m 10p 6.001m 1n 8m 1n 8.001m 10p)
i5 in5 0 pwl(0 10p 8m 10p 8.001m 1n 10m 1n 10.001m 10p)
i6 in6 0 pwl(0 10p 10m 10p 10.001m 1n 12m 1n 12.001m 10p 14m 10p 14.001m 1n)
i7 in7 0 pwl(0 10p 12m 10p 12.001m 1n 14m 1n 14.001m 10p)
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
* Gates and trips are nets of the extracted macro (xarray_x5_gate), where
* the schematic has xarray.x5.gate
save v(vout) v(vpd) v(in4) v(in5) v(in6) v(in7)
+ v(xdut.xcore.xarray_x4_gate) v(xdut.xcore.xarray_x5_gate)
+ v(xdut.xcore.xarray_x6_gate) v(xdut.xcore.xarray_x7_gate)
tran 2u 24m 0 2u
set wr_singlescale
set wr_vecnames
wrdata walk_nodes.txt v(vout) v(vpd) v(in4) v(in5) v(in6) v(in7)
+ v(xdut.xcore.xarray_x4_gate) v(xdut.xcore.xarray_x5_gate)
+ v(xdut.xcore.xarray_x6_gate) v(xdut.xcore.xarray_x7_gate)

* Step back from 7 to 6, against the end of the 10 ms hold
let tstep = 14e-3
let tend = 24e-3 - 20e-6
let vfrom = -1
let vto = -1
meas tran vfrom find v(vout) at=13.98e-3
meas tran vto find v(vout) at=$&tend
if vfrom < 0
  echo "walk_nodes: no reading at 13.98 ms"
  let vfrom = 1e3
end
if vto < 0
  echo "walk_nodes: no reading at $&tend s"
  let vto = 1e3
end
source benches/measure/step_time.ctl
echo "rise_us = $&rise"

* Settling within 1 mV, held for the last 1 ms
let vfinal = vto
let band = 1e-3
let hold = 1e-3
source benches/measure/settle_time.ctl
echo "settle_us = $&settle"

* Wrong-way move and overshoot
source benches/measure/step_response.ctl
echo "excursion_mv = $&excursion"
echo "overshoot_mv = $&overshoot"

* Inputs against vpd at the step, in mV
let vpd_at_step = -1
meas tran vpd_at_step find v(vpd) at=13.98e-3
foreach cell 4 5 6 7
  let vin = -1
  meas tran vin find v(in{$cell}) at=13.98e-3
  let offset_mv = (vin - vpd_at_step) * 1e3
  if vin < 0
    echo "walk_nodes: no reading of in{$cell} at 13.98 ms"
    let offset_mv = 1e6
  end
  echo "in{$cell}_at_step_mv = $&offset_mv"
end

* Input 7 back within 5 mV of its end value, and the gates within 5 mV
let band = 5e-3
let node = v(in7)
source benches/measure/node_settle.ctl
echo "in7_us = $&reach"
foreach cell 4 5 6 7
  let node = v(xdut.xcore.xarray_x{$cell}_gate)
  source benches/measure/node_settle.ctl
  echo "gate{$cell}_us = $&reach"
end

.endc
.end

ALCENT step deck, internal nodes through three steps
* ----------------------------------------------------------------------
* step_nodes.sp: Vout, inputs, A and B lines and gates around steps
* ----------------------------------------------------------------------

.include spice/alcent.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 {vdd}
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Test mode off
xoff sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd 0  bench_test_off

* Spot on 6 for 2 ms, then 7 for 2 ms, 6 for 2 ms and 5 for 4 ms, 1 us
* edges. The operating point already holds the spot on 6, so Vout and the
* gates start settled.
i1 in1 0 dc 10p
i2 in2 0 dc 10p
i3 in3 0 dc 10p
i4 in4 0 dc 10p
i5 in5 0 pwl(0 10p 6m 10p 6.001m 1n)
i6 in6 0 pwl(0 1n 2m 1n 2.001m 10p 4m 10p 4.001m 1n 6m 1n 6.001m 10p)
i7 in7 0 pwl(0 10p 2m 10p 2.001m 1n 4m 1n 4.001m 10p)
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
* The gates are nets of the extracted array (x5_gate), where the
* schematic has x5.gate
save v(vout) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(xdut.outa) v(xdut.xcore.outb) v(xdut.xcore.xarray_x5_gate)
+ v(xdut.xcore.xarray_x6_gate) v(xdut.xcore.xarray_x7_gate)
tran 2u 10m 0 2u
set wr_singlescale
set wr_vecnames
wrdata step_nodes.txt v(vout) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(xdut.outa) v(xdut.xcore.outb) v(xdut.xcore.xarray_x5_gate)
+ v(xdut.xcore.xarray_x6_gate) v(xdut.xcore.xarray_x7_gate)

* Step instants and dwell ends
compose step_at values 2e-3 4e-3 6e-3
compose step_end values 4e-3 6e-3 10e-3
let idx = 0

foreach step 6to7 7to6_after2ms 6to5_after2ms
  let tstep = step_at[idx]
  let tend = step_end[idx] - 20e-6
  let vfinal = -1
  meas tran vfinal find v(vout) at=$&tend
  if vfinal < 0
    echo "step_nodes: no reading at $&tend s"
    let vfinal = 1e3
  end

  * Settling within 1 mV, held for the last 1 ms
  let band = 1e-3
  let hold = 1e-3
  source benches/measure/settle_time.ctl
  echo "settle_us_$step = $&settle"

  * Wrong-way move and overshoot
  source benches/measure/step_response.ctl
  echo "excursion_mv_$step = $&excursion"
  echo "overshoot_mv_$step = $&overshoot"

  * Gates within 5 mV of their value at the end of the dwell
  let band = 5e-3
  foreach cell 5 6 7
    let node = v(xdut.xcore.xarray_x{$cell}_gate)
    source benches/measure/node_settle.ctl
    echo "gate{$cell}_us_$step = $&reach"
  end

  let idx = idx + 1
end

.endc
.end

ALCENT start-up from zero supply, spot on input 1
* ----------------------------------------------------------------------
* startup.sp: Vout and input nodes 60 ms after a 100 us supply ramp
* ----------------------------------------------------------------------

.include spice/alcent.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 pwl(0 0 100u {vdd})
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Test mode off, idle from the ramping supply
xoff sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd 0  bench_test_off

* Photodiodes, spot on input 1
i1 in1 0 dc 1n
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
save v(vout) v(vpd) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
tran 20u 60m 0 20u uic

* Vout against the ideal centroid of the spot on input 1
let psum = 0.355 + 0.370 + 0.385 + 0.400 + 0.415 + 0.430 + 0.445
let ideal = (10e-12 * (psum - 0.355) + 1e-9 * 0.355) / (6 * 10e-12 + 1e-9)
let vo = -1
meas tran vo find v(vout) at=59.9m
if vo < 0
  echo "startup: no reading of vout"
  let vo = 1e3
end
let err = abs(vo - ideal) * 1e3
echo "error_mv = $&err"

* Worst input node distance from vpd
set worst = 0
foreach k 1 2 3 4 5 6 7
  let vin = -1
  meas tran vin find v(in$k) at=59.9m
  let vref = -1
  meas tran vref find v(vpd) at=59.9m
  if vin < 0 or vref < 0
    echo "startup: no reading of input $k"
    let dist = 1e3
  else
    let dist = abs(vin - vref) * 1e3
  end
  echo "input_mv = $&dist"
  if dist > $worst
    set worst = $&dist
  end
end
echo "inputs_mv = $worst"
.endc
.end

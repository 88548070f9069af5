ALCENT dim spot between adjacent inputs, and tenfold light steps in place
* ----------------------------------------------------------------------
* steps.sp: settling of a 100 pA spot and of a spot dimmed and brightened
* ----------------------------------------------------------------------

.include spice/alcent.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 {vdd}
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Test mode off
xoff sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd 0  bench_test_off

* Spot sequence, 1 us edges
*   0 ms   100 pA on 3        start
*   4 ms   100 pA on 4        step 3 to 4, dim
*   8 ms   100 pA on 5        step 4 to 5, dim
*  12 ms   100 pA on 4        step 5 to 4, dim
*  16 ms   1 nA on 1          set-up, not measured
*  21 ms   100 pA on 1        tenfold down in place
*  25 ms   1 nA on 1          tenfold up in place
*  29 ms   1 nA on 4          set-up, not measured
*  34 ms   100 pA on 4        tenfold down in place
*  38 ms   1 nA on 4          tenfold up in place, to 42 ms
i1 in1 0 pwl(0 10p 16m 10p 16.001m 1n 21m 1n 21.001m 100p 25m 100p 25.001m 1n
+ 29m 1n 29.001m 10p)
i2 in2 0 dc 10p
i3 in3 0 pwl(0 100p 4m 100p 4.001m 10p)
i4 in4 0 pwl(0 10p 4m 10p 4.001m 100p 8m 100p 8.001m 10p 12m 10p 12.001m 100p
+ 16m 100p 16.001m 10p 29m 10p 29.001m 1n 34m 1n 34.001m 100p 38m 100p
+ 38.001m 1n)
i5 in5 0 pwl(0 10p 8m 10p 8.001m 100p 12m 100p 12.001m 10p)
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
save v(vout) v(xdut.outa) v(xdut.xcore.outb) v(xdut.xcore.lift) v(xdut.xcore.xagg_mirror)
tran 2u 42m 0 2u
set wr_singlescale
set wr_vecnames
wrdata steps_vout.txt v(vout)

* Line A, the integrating node, the charge-return drive and the mirror gate
wrdata steps_nodes.txt v(vout) v(xdut.outa) v(xdut.xcore.outb) v(xdut.xcore.lift)
+ v(xdut.xcore.xagg_mirror)

* Segments: start (ms), lit input, its current (A), and whether the step
* into the segment is measured (0 set-up, 1 ends at 100 pA, 2 ends at 1 nA)
compose start_ms values 0 4 8 12 16 21 25 29 34 38 42
compose spot_of  values 3 4 5 4 1 1 1 4 4 4
compose level_of values 100e-12 100e-12 100e-12 100e-12 1e-9 100e-12 1e-9 1e-9 100e-12 1e-9
compose kind_of  values 0 1 1 1 0 1 2 0 1 2

let psum = 0.355 + 0.370 + 0.385 + 0.400 + 0.415 + 0.430 + 0.445
let dim_settle_worst = 0
let bright_settle_worst = 0
let excursion_worst = 0
let overshoot_worst = 0
let idx = 0
set sprev = 0

foreach name start 3to4 4to5 5to4 setup1 1down 1up setup4 4down 4up
  let tstep = start_ms[idx] * 1e-3
  let tend = start_ms[idx + 1] * 1e-3 - 20e-6
  let vo = -1
  meas tran vo find v(vout) at=$&tend
  if vo < 0
    echo "steps: no reading at $&tend s"
    let vo = 1e3
  end

  * Settled error at the end of the segment
  let pk = 0.355 + (spot_of[idx] - 1) * 0.015
  let lit = level_of[idx]
  let ideal = (10e-12 * (psum - pk) + lit * pk) / (6 * 10e-12 + lit)
  let err = abs(vo - ideal) * 1e3
  echo "error_mv_$name = $&err"

  * Settling within 1 mV of the end of the segment, held for the last 1 ms,
  * and the wrong-way move and overshoot
  if kind_of[idx] > 0
    let vfinal = vo
    let band = 1e-3
    let hold = 1e-3
    source benches/measure/settle_time.ctl
    source benches/measure/step_response.ctl
    echo "settle_us_$name = $&settle"
    echo "excursion_mv_$name = $&excursion"
    echo "overshoot_mv_$name = $&overshoot"
    if kind_of[idx] = 1
      if settle > dim_settle_worst
        let dim_settle_worst = settle
      end
    else
      if settle > bright_settle_worst
        let bright_settle_worst = settle
      end
    end
    if excursion > excursion_worst
      let excursion_worst = excursion
    end
    if overshoot > overshoot_worst
      let overshoot_worst = overshoot
    end
  end
  let idx = idx + 1
end
echo "dim_settle_us = $&dim_settle_worst"
echo "bright_settle_us = $&bright_settle_worst"
echo "excursion_mv = $&excursion_worst"
echo "overshoot_mv = $&overshoot_worst"

.endc
.end

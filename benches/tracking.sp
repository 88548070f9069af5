ALCENT tracking, spot stepped over every input and back
* ----------------------------------------------------------------------
* tracking.sp: settled error, step and settling times in the time domain
* ----------------------------------------------------------------------

.include spice/alcent.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 {vdd}
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Test mode off
xoff sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd 0  bench_test_off

* Spot sequence 1 2 3 4 5 6 7 6 5 4 5 4 3 2 3 4 3 2 1, then a walk 2 3 4 5
* 6 7 and back to 6, 1 us edges. Every position holds 10 ms on the way up.
* On the way down, 2 ms visits make steps that follow a 2 ms dwell in both
* directions, and some dwells are cut to 6 or 8 ms. The walk holds 2 ms on
* each position, so that the cells it passes get no time to balance before
* the step back from 7, and ends with 12 ms on 6.
i1 in1 0 pwl(0 1n 10m 1n 10.001m 10p 120m 10p 120.001m 1n
+ 130m 1n 130.001m 10p)
i2 in2 0 pwl(0 10p 10m 10p 10.001m 1n 20m 1n 20.001m 10p 106m 10p 106.001m
+ 1n 108m 1n 108.001m 10p 114m 10p 114.001m 1n 120m 1n 120.001m 10p
+ 130m 10p 130.001m 1n 132m 1n 132.001m 10p)
i3 in3 0 pwl(0 10p 20m 10p 20.001m 1n 30m 1n 30.001m 10p 100m 10p 100.001m
+ 1n 106m 1n 106.001m 10p 108m 10p 108.001m 1n 110m 1n 110.001m 10p 112m 10p
+ 112.001m 1n 114m 1n 114.001m 10p
+ 132m 10p 132.001m 1n 134m 1n 134.001m 10p)
i4 in4 0 pwl(0 10p 30m 10p 30.001m 1n 40m 1n 40.001m 10p 82m 10p 82.001m 1n
+ 84m 1n 84.001m 10p 92m 10p 92.001m 1n 100m 1n 100.001m 10p 110m 10p
+ 110.001m 1n 112m 1n 112.001m 10p
+ 134m 10p 134.001m 1n 136m 1n 136.001m 10p)
i5 in5 0 pwl(0 10p 40m 10p 40.001m 1n 50m 1n 50.001m 10p 80m 10p 80.001m 1n
+ 82m 1n 82.001m 10p 84m 10p 84.001m 1n 92m 1n 92.001m 10p
+ 136m 10p 136.001m 1n 138m 1n 138.001m 10p)
i6 in6 0 pwl(0 10p 50m 10p 50.001m 1n 60m 1n 60.001m 10p 70m 10p 70.001m 1n
+ 80m 1n 80.001m 10p
+ 138m 10p 138.001m 1n 140m 1n 140.001m 10p 142m 10p 142.001m 1n)
i7 in7 0 pwl(0 10p 60m 10p 60.001m 1n 70m 1n 70.001m 10p
+ 140m 10p 140.001m 1n 142m 1n 142.001m 10p)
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
save v(vout)
tran 2u 154m 0 2u
set wr_singlescale
set wr_vecnames
wrdata tracking_vout.txt v(vout)

* Dwell of each position in ms, in the order of the spot sequence
compose dwell_ms values 10 10 10 10 10 10 10 10 2 2 8 8 6 2 2 2 2 6 10 2 2 2 2 2 2 12

set vprev = 0
set sprev = 0
let settle_worst = 0
let excursion_worst = 0
let overshoot_worst = 0
let psum = 0.355 + 0.370 + 0.385 + 0.400 + 0.415 + 0.430 + 0.445
let idx = 0
let tstart = 0

* Settled Vout of each position, from its latest dwell of 5 ms or more.
* Every position holds 10 ms on the way up before any short visit, so a
* 2 ms visit always finds its final value here.
let settled = vector(7) * 0

foreach spot 1 2 3 4 5 6 7 6 5 4 5 4 3 2 3 4 3 2 1 2 3 4 5 6 7 6
  let dwell = dwell_ms[idx] * 1e-3
  let tstep = tstart
  let tend = tstart + dwell - 20e-6
  let vo = -1
  meas tran vo find v(vout) at=$&tend
  if vo < 0
    echo "tracking: no reading at $&tend s"
    let vo = 1e3
  end

  * Settled error at the end of the dwell. A 2 ms dwell is too short to
  * count as settled for the error rows, so it prints under its own name.
  let pk = 0.355 + ($spot - 1) * 0.015
  let ideal = (10e-12 * (psum - pk) + 1e-9 * pk) / (6 * 10e-12 + 1e-9)
  let err = abs(vo - ideal) * 1e3
  let vo_mv = vo * 1e3
  let ideal_mv = ideal * 1e3
  echo "vout_mv = $&vo_mv"
  echo "ideal_mv = $&ideal_mv"
  if dwell > 5e-3
    echo "error_mv = $&err"
    let settled[$spot - 1] = vo
  else
    echo "error_short_mv = $&err"
  end
  echo "position $spot: vout $&vo_mv mV, ideal $&ideal_mv mV, error $&err mV"

  * Step name, marked when the step leaves a 2 ms dwell or is on the walk
  set step = "{$sprev}to{$spot}"
  if idx > 0
    if dwell_ms[idx - 1] < 5
      set step = "{$step}_after2ms"
    end
  end
  if idx > 18
    set step = "walk_{$step}"
  end

  * 10-90 % time of the step into this position, between Vout at the step
  * and the settled Vout of the new position. A 2 ms visit ends before the
  * tail of the cells it passed has gone, so its own end is not used.
  if idx > 0
    let vfrom = $vprev
    let vto = settled[$spot - 1]
    source benches/measure/step_time.ctl
    echo "rise_us = $&rise"
    echo "rise_us_$step = $&rise"
  end

  * Settling within 1 mV of the end of the dwell, held for the last 1 ms
  if idx > 0
    let vfinal = vo
    let band = 1e-3
    let hold = 1e-3
    source benches/measure/settle_time.ctl
    echo "settle_us_$step = $&settle"
    if settle > settle_worst
      let settle_worst = settle
    end
  end

  * Wrong-way move and overshoot
  if idx > 0
    source benches/measure/step_response.ctl
    echo "excursion_mv_$step = $&excursion"
    echo "overshoot_mv_$step = $&overshoot"
    if excursion > excursion_worst
      let excursion_worst = excursion
    end
    if overshoot > overshoot_worst
      let overshoot_worst = overshoot
    end
  end

  set vprev = $&vo
  set sprev = $spot
  let tstart = tstart + dwell
  let idx = idx + 1
end
echo "settle_us = $&settle_worst"
echo "excursion_mv = $&excursion_worst"
echo "overshoot_mv = $&overshoot_worst"

.endc
.end

Steps that pass their end, fall back, then settle
* ----------------------------------------------------------------------
* step_reversal.sp: step_response.ctl counts a reversal mid-step
* ----------------------------------------------------------------------
* From 355 mV at 10 ms the output rises to 372 mV, falls back to 366 mV
* and settles at 370 mV, straight lines between 10.0, 10.1, 10.2 and
* 10.3 ms. It never moves below its start, but the 372 - 366 = 6 mV fall
* back is a wrong-way move, and the overshoot is 2 mV. The last exit from
* the 1 mV band is at 369 mV on the rise from 366 mV, 3 / 4 of 100 us
* after 10.2 ms, so it settles in 275 us. The step down at 20 ms is the
* same shape with a 4 mV rise back (352 to 356 mV) and a 3 mV overshoot.
* expect excursion_up 6 0.01
* expect overshoot_up 2 0.01
* expect settle_up 275 0.5
* expect excursion_down 4 0.01
* expect overshoot_down 3 0.01

vin vout 0 pwl(0 0.355 10m 0.355 10.1m 0.372 10.2m 0.366 10.3m 0.370
+ 20m 0.370 20.1m 0.352 20.2m 0.356 20.3m 0.355)
rl vout 0 1k

.control
save v(vout)
tran 1u 30m 0 1u
let band = 1e-3
let hold = 1e-3

* Step up
let tstep = 10e-3
let tend = 19.98e-3
let vfinal = 0.370
source benches/measure/step_response.ctl
echo "excursion_up = $&excursion"
echo "overshoot_up = $&overshoot"
source benches/measure/settle_time.ctl
echo "settle_up = $&settle"

* Step down
let tstep = 20e-3
let tend = 29.98e-3
let vfinal = 0.355
source benches/measure/step_response.ctl
echo "excursion_down = $&excursion"
echo "overshoot_down = $&overshoot"
.endc
.end

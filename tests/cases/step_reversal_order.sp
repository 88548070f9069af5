Wrong-way moves at the start and mid-step, the larger one read
* ----------------------------------------------------------------------
* step_reversal_order.sp: step_response.ctl keeps the larger move
* ----------------------------------------------------------------------
* Straight lines 50, 100, 100 and 100 us apart after each step.
* At 10 ms, up from 355 mV: down to 347 mV, up to 373 mV, back to 368 mV,
* then 370 mV. The 8 mV first move is larger than the 5 mV reversal.
* At 20 ms, down from 370 mV: up to 373 mV, down to 352 mV, back to
* 359 mV, then 355 mV. The 7 mV reversal is larger than the 3 mV first
* move.
* At 30 ms, up from 355 mV: up to 365 mV, down to 350 mV, then 370 mV. The
* fall passes the start, so it counts from the 365 mV peak (15 mV), not
* from the start (5 mV).
* expect excursion_first 8 0.01
* expect overshoot_first 3 0.01
* expect excursion_later 7 0.01
* expect overshoot_later 3 0.01
* expect excursion_through 15 0.01
* expect overshoot_through 0 0.01

vin vout 0 pwl(0 0.355 10m 0.355 10.05m 0.347 10.15m 0.373 10.25m 0.368
+ 10.35m 0.370 20m 0.370 20.05m 0.373 20.15m 0.352 20.25m 0.359
+ 20.35m 0.355 30m 0.355 30.05m 0.365 30.15m 0.350 30.25m 0.370)
rl vout 0 1k

.control
save v(vout)
tran 1u 40m 0 1u

* Larger move first
let tstep = 10e-3
let tend = 19.98e-3
let vfinal = 0.370
source benches/measure/step_response.ctl
echo "excursion_first = $&excursion"
echo "overshoot_first = $&overshoot"

* Larger move later
let tstep = 20e-3
let tend = 29.98e-3
let vfinal = 0.355
source benches/measure/step_response.ctl
echo "excursion_later = $&excursion"
echo "overshoot_later = $&overshoot"

* Reversal through the start
let tstep = 30e-3
let tend = 39.98e-3
let vfinal = 0.370
source benches/measure/step_response.ctl
echo "excursion_through = $&excursion"
echo "overshoot_through = $&overshoot"
.endc
.end

Step up that first falls, then overshoots and rings
* ----------------------------------------------------------------------
* step_wrong_way.sp: step_response.ctl on a swing larger than the step
* ----------------------------------------------------------------------
* From 355 mV at 10 ms the output falls to 334 mV, rises to 382 mV, falls
* to 366 mV and comes back through 370.4 mV to 370 mV, straight lines
* between 10.00, 10.06, 10.16, 10.26, 10.36 and 10.50 ms. The wrong-way
* move is 355 - 334 = 21 mV and the overshoot 382 - 370 = 12 mV. The last
* exit from the 1 mV band is at 369 mV on the rise from 366 mV, 3 / 4.4 of
* 100 us after 10.26 ms, so it settles in 328.18 us.
* expect excursion 21 0.01
* expect overshoot 12 0.01
* expect settle 328.18 0.5

vin vout 0 pwl(0 0.355 10m 0.355 10.06m 0.334 10.16m 0.382 10.26m 0.366
+ 10.36m 0.3704 10.50m 0.370)
rl vout 0 1k

.control
save v(vout)
tran 1u 20m 0 1u
let band = 1e-3
let hold = 1e-3
let tstep = 10e-3
let tend = 19.98e-3
let vfinal = 0.370
source benches/measure/step_response.ctl
echo "excursion = $&excursion"
echo "overshoot = $&overshoot"
source benches/measure/settle_time.ctl
echo "settle = $&settle"
.endc
.end

Step down that first rises, then overshoots below
* ----------------------------------------------------------------------
* step_down.sp: step_response.ctl reads a falling step the other way
* ----------------------------------------------------------------------
* From 400 mV at 10 ms the output rises to 406 mV, falls to 381 mV and
* comes back to 385 mV, straight lines between 10.00, 10.05, 10.15 and
* 10.30 ms. The wrong-way move is 406 - 400 = 6 mV and the overshoot
* 385 - 381 = 4 mV. It enters the 1 mV band at 384 mV, 3 / 4 of 150 us
* after 10.15 ms, so it settles in 262.5 us.
* expect excursion 6 0.01
* expect overshoot 4 0.01
* expect settle 262.5 0.5

vin vout 0 pwl(0 0.400 10m 0.400 10.05m 0.406 10.15m 0.381 10.30m 0.385)
rl vout 0 1k

.control
save v(vout)
tran 1u 20m 0 1u
let band = 1e-3
let hold = 1e-3
let tstep = 10e-3
let tend = 19.98e-3
let vfinal = 0.385
source benches/measure/step_response.ctl
echo "excursion = $&excursion"
echo "overshoot = $&overshoot"
source benches/measure/settle_time.ctl
echo "settle = $&settle"
.endc
.end

RC steps up and down, no wrong-way move and no overshoot
* ----------------------------------------------------------------------
* step_clean.sp: step_response.ctl on a single-pole response
* ----------------------------------------------------------------------
* A 15 mV step with a 1 us edge into a 100 us time constant, up at 10 ms
* and down at 20 ms, moves only towards its end value and never passes
* it, so both figures are 0 either way. The end value is read at the end
* of each dwell, as the tracking bench reads it.
* expect excursion_up 0 0.001
* expect overshoot_up 0 0.001
* expect excursion_down 0 0.001
* expect overshoot_down 0 0.001

vin a 0 pwl(0 0.355 10m 0.355 10.001m 0.370 20m 0.370 20.001m 0.355)
r1 a vout 100meg
c1 vout 0 1p

.control
save v(vout)
tran 1u 30m 0 1u

* Step up
let tstep = 10e-3
let tend = 19.98e-3
meas tran vfinal find v(vout) at=19.98m
source benches/measure/step_response.ctl
echo "excursion_up = $&excursion"
echo "overshoot_up = $&overshoot"

* Step down
let tstep = 20e-3
let tend = 29.98e-3
meas tran vfinal find v(vout) at=29.98m
source benches/measure/step_response.ctl
echo "excursion_down = $&excursion"
echo "overshoot_down = $&overshoot"
.endc
.end

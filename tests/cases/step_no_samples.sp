Step window past the end of the run
* ----------------------------------------------------------------------
* step_no_samples.sp: step_response.ctl with nothing to read
* ----------------------------------------------------------------------
* The run stops at 20 ms and the window opens at 30 ms, so both figures
* are the failure value.
* expect excursion 1e6 0
* expect overshoot 1e6 0

vin vout 0 pwl(0 0.355 10m 0.355 10.001m 0.370)
rl vout 0 1k

.control
save v(vout)
tran 1u 20m 0 1u
let tstep = 30e-3
let tend = 39.98e-3
let vfinal = 0.370
source benches/measure/step_response.ctl
echo "excursion = $&excursion"
echo "overshoot = $&overshoot"
.endc
.end

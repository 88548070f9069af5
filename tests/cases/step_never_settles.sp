Step up that dips, then rings to the end of the dwell
* ----------------------------------------------------------------------
* step_never_settles.sp: step_response.ctl on an undamped ring
* ----------------------------------------------------------------------
* From 355 mV at 10 ms the output falls to 345 mV at 10.1 ms and rises to
* 370 mV at 10.2 ms, where a 3 mV, 1 kHz sine with no damping starts on
* top of it. The wrong-way move is 355 - 345 = 10 mV and the overshoot
* the sine's 3 mV peak. The ring leaves the 1 mV band up to the end of
* the dwell, so the settling time is the failure value.
* expect excursion 10 0.01
* expect overshoot 3 0.01
* expect settle 1e6 0

vin a 0 pwl(0 0.355 10m 0.355 10.1m 0.345 10.2m 0.370)
vring vout a sin(0 3m 1k 10.2m)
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

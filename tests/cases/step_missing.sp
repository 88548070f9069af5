Output that never moves
* ----------------------------------------------------------------------
* step_missing.sp: step_time.ctl where the step never arrives
* ----------------------------------------------------------------------
* Vout stays at 355 mV while a step to 370 mV is expected, so rise is the
* failure value.
* expect-failed-measure
* expect rise 1e6 0

vin vout 0 dc 0.355
rl vout 0 1k

.control
save v(vout)
tran 1u 30m 0 1u
let tstep = 10e-3
let vfrom = 0.355
let vto = 0.370
source benches/measure/step_time.ctl
echo "rise = $&rise"
.endc
.end

RC steps up and down, known settling time
* ----------------------------------------------------------------------
* settle_rc.sp: settle_time.ctl on a single-pole response
* ----------------------------------------------------------------------
* A 15 mV step with a 1 us edge into a 100 us time constant stays within
* 1 mV of its end after tau ln(15 (1 + 0.005)) = 271.31 us, the 0.005
* being the edge's half microsecond over tau. Up at 10 ms, down at 20 ms.
* expect settle_up 271.31 1
* expect settle_down 271.31 1

vin a 0 pwl(0 0.355 10m 0.355 10.001m 0.370 20m 0.370 20.001m 0.355)
r1 a vout 100meg
c1 vout 0 1p

.control
save v(vout)
tran 1u 30m 0 1u
let band = 1e-3
let hold = 1e-3
let tstep = 10e-3
let tend = 19.98e-3
let vfinal = 0.370
source benches/measure/settle_time.ctl
echo "settle_up = $&settle"
let tstep = 20e-3
let tend = 29.98e-3
let vfinal = 0.355
source benches/measure/settle_time.ctl
echo "settle_down = $&settle"
.endc
.end

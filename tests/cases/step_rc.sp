RC steps up and down, known 10-90 % time
* ----------------------------------------------------------------------
* step_rc.sp: step_time.ctl on a single-pole response
* ----------------------------------------------------------------------
* A 100 us time constant gives 10-90 % in ln(9) tau = 219.72 us, rising
* from 355 to 370 mV at 10 ms and falling back at 20 ms.
* expect rise_up 219.72 0.5
* expect rise_down 219.72 0.5

vin a 0 pwl(0 0.355 10m 0.355 10.001m 0.370 20m 0.370 20.001m 0.355)
r1 a vout 100meg
c1 vout 0 1p

.control
save v(vout)
tran 1u 30m 0 1u
let tstep = 10e-3
let vfrom = 0.355
let vto = 0.370
source benches/measure/step_time.ctl
echo "rise_up = $&rise"
let tstep = 20e-3
let vfrom = 0.370
let vto = 0.355
source benches/measure/step_time.ctl
echo "rise_down = $&rise"
.endc
.end

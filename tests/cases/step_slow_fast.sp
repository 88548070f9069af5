Slow rise and fast fall, told apart
* ----------------------------------------------------------------------
* step_slow_fast.sp: step_time.ctl with unequal edges in both orders
* ----------------------------------------------------------------------
* The source ramps up over 400 us and down over 100 us into a node of
* 1 ns time constant, so 10-90 % is 320 us up and 80 us down. Swapping the
* edges or the sign of the step moves either figure.
* expect rise_up 320 1
* expect rise_down 80 1

vin a 0 pwl(0 0.355 10m 0.355 10.4m 0.370 20m 0.370 20.1m 0.355)
r1 a vout 1k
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

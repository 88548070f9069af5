Steps that ring or drift to the end of the dwell
* ----------------------------------------------------------------------
* settle_never.sp: settle_time.ctl does not call these settled
* ----------------------------------------------------------------------
* After the step at 10 ms the output rings at 1 kHz with 3 mV that never
* decays, and after the step at 20 ms it drifts down at 2 mV/ms. Either
* is within 1 mV of its end value only in the last half millisecond, less
* than the 1 ms hold, so both give the failure value.
* expect settle_ring 1e6 0
* expect settle_drift 1e6 0

bv vout 0 v = time < 10m ? 0.355 : (time < 20m ? 0.370 + 3m * sin(6283.19 * (time - 10m)) : 0.370 - 2 * (time - 20m))
rl vout 0 1k

.control
save v(vout)
tran 1u 30m 0 1u
let band = 1e-3
let hold = 1e-3
let tstep = 10e-3
let tend = 19.98e-3
meas tran vfinal find v(vout) at=19.98m
source benches/measure/settle_time.ctl
echo "settle_ring = $&settle"
let tstep = 20e-3
let tend = 29.98e-3
meas tran vfinal find v(vout) at=29.98m
source benches/measure/settle_time.ctl
echo "settle_drift = $&settle"
.endc
.end

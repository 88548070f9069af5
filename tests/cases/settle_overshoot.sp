Step that first moves the wrong way and overshoots
* ----------------------------------------------------------------------
* settle_overshoot.sp: settle_time.ctl reads the last exit from the band
* ----------------------------------------------------------------------
* From 355 mV the output falls to 338 mV, rises to 379 mV, and comes back
* to 370.5 mV at 10.30 ms and 370 mV at 10.40 ms. It leaves the 1 mV band
* for the last time at 10.15 + 0.15 x 8 / 8.5 ms, so it settles in
* 291.18 us. It first enters the band at 125.6 us, which a first-entry
* reading would give.
* expect settle 291.18 0.5

vin vout 0 pwl(0 0.355 10m 0.355 10.05m 0.338 10.15m 0.379 10.30m 0.3705
+ 10.40m 0.370)
rl vout 0 1k

.control
save v(vout)
tran 1u 20m 0 1u
let band = 1e-3
let hold = 1e-3
let tstep = 10e-3
let tend = 19.98e-3
let vfinal = 0.370
source benches/measure/settle_time.ctl
echo "settle = $&settle"
.endc
.end

Node ramps down, rings back, and a node that stays put
* ----------------------------------------------------------------------
* node_settle_ramp.sp: node_settle.ctl on straight lines
* ----------------------------------------------------------------------
* From 1.000 V at 1 ms the node falls to 0.850 V at 1.1 ms, rises to
* 0.870 V at 1.2 ms and ends at 0.860 V at 1.3 ms. It last enters the 5 mV
* band on the fall from 0.870 V, at 0.865 V, half of 100 us after 1.2 ms,
* so it reaches its end value in 250 us. A second node never moves, so
* its figure is 0. A window past the end of the run gives 1e6.
* expect reach_ramp 250 0.5
* expect reach_still 0 0.001
* expect reach_empty 1e6 0

vin a 0 pwl(0 1.000 1m 1.000 1.1m 0.850 1.2m 0.870 1.3m 0.860)
ra a 0 1k
vstill b 0 dc 0.5
rb b 0 1k

.control
save v(a) v(b)
tran 1u 3m 0 1u
let band = 5e-3

* Ramp and ring
let node = v(a)
let tstep = 1e-3
let tend = 2.98e-3
source benches/measure/node_settle.ctl
echo "reach_ramp = $&reach"

* Still node
let node = v(b)
source benches/measure/node_settle.ctl
echo "reach_still = $&reach"

* Empty window
let tstep = 4e-3
let tend = 5e-3
source benches/measure/node_settle.ctl
echo "reach_empty = $&reach"
.endc
.end

Select kicks of unequal size, the larger one at the first strobe
* ----------------------------------------------------------------------
* kick_order.sp: select_kick.ctl keeps the worst over the strobes
* ----------------------------------------------------------------------
* in7 is kicked 0.9 mV up at the first strobe (2 ms) and in1 0.4 mV down
* at the last (72 ms). At the last strobe select 7 falls and select 8 does
* not exist, so in1 is dark there. The worst is 0.9 mV.
* expect kick 0.9 0.01

vin1 in1 0 pwl(0 0.5 72m 0.5 72.0001m 0.4996)
vin2 in2 0 dc 0.5
vin3 in3 0 dc 0.5
vin4 in4 0 dc 0.5
vin5 in5 0 dc 0.5
vin6 in6 0 dc 0.5
vin7 in7 0 pwl(0 0.5 2m 0.5 2.0001m 0.5009)

.control
tran 20u 82m 0 20u
let tfirst = 2e-3
let tdwell = 10e-3
source benches/measure/select_kick.ctl
echo "kick = $&kick"
.endc
.end

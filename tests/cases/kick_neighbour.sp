Select kick on a dark neighbour, with a larger move on the selected input
* ----------------------------------------------------------------------
* kick_neighbour.sp: select_kick.ctl reads dark inputs only
* ----------------------------------------------------------------------
* At the strobe of 32 ms select 3 falls and select 4 rises. in2 steps
* down 0.7 mV and recovers, in5 steps up 1.3 mV and stays, and in3 and in4
* move 20 mV, which are the selected inputs and do not count. The largest
* kick is 1.3 mV.
* expect kick 1.3 0.01

vin1 in1 0 dc 0.5
vin2 in2 0 pwl(0 0.5 32m 0.5 32.0001m 0.4993 33m 0.5)
vin3 in3 0 pwl(0 0.5 32m 0.5 32.0001m 0.52)
vin4 in4 0 pwl(0 0.5 32m 0.5 32.0001m 0.48)
vin5 in5 0 pwl(0 0.5 32m 0.5 32.0001m 0.5013)
vin6 in6 0 dc 0.5
vin7 in7 0 dc 0.5

.control
tran 20u 82m 0 20u
let tfirst = 2e-3
let tdwell = 10e-3
source benches/measure/select_kick.ctl
echo "kick = $&kick"
.endc
.end

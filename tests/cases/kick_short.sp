Select kick with the run cut before the last strobe
* ----------------------------------------------------------------------
* kick_short.sp: a strobe past the end of the run is a missed reading
* ----------------------------------------------------------------------
* The run stops at 70 ms, before the strobe at 72 ms.
* expect kick 1e6 0

vin1 in1 0 dc 0.5
vin2 in2 0 dc 0.5
vin3 in3 0 dc 0.5
vin4 in4 0 dc 0.5
vin5 in5 0 dc 0.5
vin6 in6 0 dc 0.5
vin7 in7 0 dc 0.5

.control
tran 20u 70m 0 20u
let tfirst = 2e-3
let tdwell = 10e-3
source benches/measure/select_kick.ctl
echo "kick = $&kick"
.endc
.end

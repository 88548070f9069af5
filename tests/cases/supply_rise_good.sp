Supply rise at seven injections, least in the middle
* ----------------------------------------------------------------------
* supply_rise_good.sp: supply_rise.ctl with unequal rises
* ----------------------------------------------------------------------
* Idle draws 130 nA and the rises are 6.0, 5.5, 6.2, 4.8, 6.1, 5.9 and
* 6.3 nA, so the least is 4.8 nA at position 4.
* expect idd_idle_na 130 0.01
* expect min idd_rise_na 4.8 0.01
* expect max idd_rise_na 6.3 0.01
* expect idd_rise_min_na 4.8 0.01

vdd vdd 0 dc 1.8
iload vdd 0 pwl(
+ 0m 130n 2m 130n 2.01m 136n 12m 136n 12.01m 135.5n 22m 135.5n 22.01m 136.2n
+ 32m 136.2n 32.01m 134.8n 42m 134.8n 42.01m 136.1n 52m 136.1n 52.01m 135.9n
+ 62m 135.9n 62.01m 136.3n 72m 136.3n 72.01m 130n 82m 130n)

.control
save i(vdd)
tran 10u 82m 0 10u
let tfirst = 2e-3
let tdwell = 10e-3
source benches/measure/supply_rise.ctl
echo "idd_rise_min_na = $&rise_min"
.endc
.end

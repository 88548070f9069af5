Supply rise, least at position 1
* ----------------------------------------------------------------------
* supply_rise_worst_first.sp: least rise first, a smaller one last
* ----------------------------------------------------------------------
* Rises of 1.0 nA at position 1 and 3.0 nA at position 7 over 6.0 nA
* elsewhere: the least is 1.0 nA whichever end it is found at.
* expect idd_rise_min_na 1.0 0.01

vdd vdd 0 dc 1.8
iload vdd 0 pwl(
+ 0m 130n 2m 130n 2.01m 131n 12m 131n 12.01m 136n 22m 136n 22.01m 136n
+ 32m 136n 32.01m 136n 42m 136n 42.01m 136n 52m 136n 52.01m 136n 62m 136n
+ 62.01m 133n 72m 133n 72.01m 130n 82m 130n)

.control
save i(vdd)
tran 10u 82m 0 10u
let tfirst = 2e-3
let tdwell = 10e-3
source benches/measure/supply_rise.ctl
echo "idd_rise_min_na = $&rise_min"
.endc
.end

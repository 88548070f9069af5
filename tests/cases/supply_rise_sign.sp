Supply rise with the supply current reversed
* ----------------------------------------------------------------------
* supply_rise_sign.sp: supply that takes current in
* ----------------------------------------------------------------------
* The load drives current into vdd, a garbled reading: every position is
* a missed reading.
* expect idd_rise_min_na -1e6 0

vdd vdd 0 dc 1.8
iload vdd 0 pwl(
+ 0m -130n 2m -130n 2.01m -136n 12m -136n 12.01m -136n 22m -136n
+ 22.01m -136n 32m -136n 32.01m -136n 42m -136n 42.01m -136n 52m -136n
+ 52.01m -136n 62m -136n 62.01m -136n 72m -136n 72.01m -130n 82m -130n)

.control
save i(vdd)
tran 10u 82m 0 10u
let tfirst = 2e-3
let tdwell = 10e-3
source benches/measure/supply_rise.ctl
echo "idd_rise_min_na = $&rise_min"
.endc
.end

Select sequence that skips idle after position 7
* ----------------------------------------------------------------------
* selects_skip_idle.sp: selects.ctl where idle is skipped
* ----------------------------------------------------------------------
* After the eighth strobe sel1 rises in place of idle, so idle is low
* and sel1 high in window 8: two faults.
* expect faults 2 0

vdd vdd 0 dc 1.8
vidle idle 0 pwl(0m 1.8 2m 1.8 2.001m 0)
vsel1 sel1 0 pwl(0m 0 2m 0 2.001m 1.8 12m 1.8 12.001m 0 72m 0 72.001m 1.8)
vsel2 sel2 0 pwl(0m 0 12m 0 12.001m 1.8 22m 1.8 22.001m 0)
vsel3 sel3 0 pwl(0m 0 22m 0 22.001m 1.8 32m 1.8 32.001m 0)
vsel4 sel4 0 pwl(0m 0 32m 0 32.001m 1.8 42m 1.8 42.001m 0)
vsel5 sel5 0 pwl(0m 0 42m 0 42.001m 1.8 52m 1.8 52.001m 0)
vsel6 sel6 0 pwl(0m 0 52m 0 52.001m 1.8 62m 1.8 62.001m 0)
vsel7 sel7 0 pwl(0m 0 62m 0 62.001m 1.8 72m 1.8 72.001m 0)

.control
tran 1u 73m 0 10u
let tfirst = 2e-3
let tdwell = 10e-3
let tstop = 73e-3
source benches/measure/selects.ctl
echo "faults = $&faults"
.endc
.end

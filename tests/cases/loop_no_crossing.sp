Loop whose gain never reaches unity
* ----------------------------------------------------------------------
* loop_no_crossing.sp: loop_gain.ctl on a loop below unity
* ----------------------------------------------------------------------
* The forward gain is 0.45, so the crossing is missing and pm is the
* failure value.
* expect-failed-measure
* expect pm -1000 0

g1 a 0 x 0 1m
r1 a 0 500
c1 a 0 1n
g2 0 y a 0 1m
r2 y 0 1k
c2 y 0 10n
vinj x y dc 0 ac 0
iinj 0 x dc 0 ac 0
rl x 0 10k

.control
op
alter @vinj[acmag] = 1
ac dec 50 0.1 100meg
set pv = $curplot
let tv = -v(y) / v(x)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 0.1 100meg
let iy = i(vinj)
let ti = iy / (1 - iy)
source benches/measure/loop_gain.ctl
echo "g1 = $&g1"
echo "fc = $&fc"
echo "pm = $&pm"
.endc
.end

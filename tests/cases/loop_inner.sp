Buffer loop inside a closed integrating loop
* ----------------------------------------------------------------------
* loop_inner.sp: loop_gain.ctl on a loop whose outer loop stays closed
* ----------------------------------------------------------------------
* The buffer is a gain of 1000 with poles at 100 rad/s and 2.02e5 rad/s
* (10 kohm out, 0.5 nF, 1 Mohm load at the break), driven by outb - inn.
* The outer integrator takes vout to outb at 1e4 rad/s (100 nS into
* 10 pF). With the outer loop closed the gain at inn is A / (1 + A H):
* it rises through unity at 1456.8 Hz and falls through it at
* 15.495 kHz. The continuous phase there is +241.78 deg, a turn above
* the buffer's -118.22 deg, so the margin is 61.78 deg.
* expect fr 1456.8 5
* expect fc 15495 30
* expect pm 61.78 0.1

* Buffer
gb 0 m outb inn 1u
rb m 0 1g
cb m 0 10p
eb mb 0 m 0 1
ro mb out 10k
co out 0 0.5n

* Outer integrator
gi outb 0 out 0 100n
ci outb 0 10p
ri outb 0 100g

* Break between out and inn
vinj inn out dc 0 ac 0
iinj 0 inn dc 0 ac 0
rl inn 0 1meg

.control
op
alter @vinj[acmag] = 1
ac dec 100 0.1 100meg
set pv = $curplot
let tv = -v(out) / v(inn)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 100 0.1 100meg
let iy = i(vinj)
let ti = iy / (1 - iy)
source benches/measure/loop_gain.ctl
echo "fr = $&fr"
echo "fc = $&fc"
echo "pm = $&pm"
.endc
.end

Buffer loop inside a closed integrating loop, with no margin
* ----------------------------------------------------------------------
* loop_inner_unstable.sp: an unstable inner loop keeps a negative margin
* ----------------------------------------------------------------------
* loop_inner.sp with a third pole: two stages of 10 kohm and 2 nF after
* the gain of 1000. The gain at inn rises through unity at 1460.9 Hz and
* falls through it at 7.870 kHz, where the continuous phase is
* +169.37 deg, so the margin is -10.63 deg. A phase taken in -180 to
* 180 deg would read 349.37 deg and pass.
* expect fr 1460.9 5
* expect fc 7870 20
* expect pm -10.63 0.1

* Buffer
gb 0 m outb inn 1u
rb m 0 1g
cb m 0 10p
eb mb 0 m 0 1
r1 mb n1 10k
c1 n1 0 2n
e1 n1b 0 n1 0 1
ro n1b out 10k
co out 0 2n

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

Loop with a high-pass ahead of two poles, crossing unity twice
* ----------------------------------------------------------------------
* loop_two_crossings.sp: loop_gain.ctl reads the falling crossing
* ----------------------------------------------------------------------
* The loop of loop_two_pole.sp behind a high-pass at 10 Hz (1 Mohm,
* 15.9155 nF). The loaded gain is 909.09 s tau / (1 + s tau) over the two
* poles, so it rises through unity at 0.0110 Hz with +89.9 deg and falls
* through it at 48.83 kHz with 19.92 deg of margin. Read at the rising
* crossing the margin would be 269.9 deg.
* expect fr 0.0110 0.0002
* expect fc 48830 100
* expect pm 19.92 0.05

e0 h 0 x 0 1
c0 h a0 15.9155n
r0 a0 0 1meg
g1 a 0 a0 0 1m
r1 a 0 1meg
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
ac dec 100 1m 100meg
set pv = $curplot
let tv = -v(y) / v(x)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 100 1m 100meg
let iy = i(vinj)
let ti = iy / (1 - iy)
source benches/measure/loop_gain.ctl
echo "fr = $&fr"
echo "fc = $&fc"
echo "pm = $&pm"
.endc
.end

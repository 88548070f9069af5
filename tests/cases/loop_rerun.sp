Two-pole loop measured twice, with a change between runs
* ----------------------------------------------------------------------
* loop_rerun.sp: loop_gain.ctl keeps the circuit for the next run
* ----------------------------------------------------------------------
* After the first measurement r1 drops to 100 kohm, so the forward pole
* moves to 1591.5 Hz and the loaded gain to 90.909 (39.172 dB). The second
* loop then crosses at 48.82 kHz with 21.60 degrees. A measurement that
* lost the circuit could not alter r1 and would repeat the first answer.
* expect g1 39.172 0.01
* expect fc 48817 100
* expect pm 21.60 0.05

g1 a 0 x 0 1m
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
alter @iinj[acmag] = 0
ac dec 50 0.1 100meg
set pv = $curplot
let tv = -v(y) / v(x)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 0.1 100meg
let iy = i(vinj)
let ti = iy / (1 - iy)
source benches/measure/loop_gain.ctl
alter r1 = 100k
op
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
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

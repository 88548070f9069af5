Two-pole loop with a loaded break point, known phase margin
* ----------------------------------------------------------------------
* loop_two_pole.sp: loop_gain.ctl against a hand-solved loop
* ----------------------------------------------------------------------
* Forward gain 1000 with a pole at 159.15 Hz, then a unity stage whose
* 1 kohm output drives a 10 kohm load through the break. The loaded loop
* gain is 909.09 (59.172 dB), with poles at 159.15 Hz and 17.507 kHz, so
* it crosses at 48.83 kHz with 19.91 degrees. A voltage probe alone reads
* 60.00 dB.
* expect g1 59.172 0.01
* expect fc 48830 100
* expect pm 19.91 0.05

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

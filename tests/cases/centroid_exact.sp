Seven readings on the ideal centroid
* ----------------------------------------------------------------------
* centroid_exact.sp: centroid.ctl where every reading is ideal
* ----------------------------------------------------------------------
* The ideal with 1 nA bright and 10 pA dark is (0.028 + 0.99 pk) / 1.06 V,
* so every error is zero and each step is 14.009 mV.
* expect max error_mv 0 0.0005
* expect step_min_mv 14.009 0.001

vx x 0 0
rx x 0 1k

.control
op
set vouts = ( 0.3579717 0.3719811 0.3859906 0.4000000 0.4140094 0.4280189 0.4420283 )
let ibright = 1e-9
let idark = 10e-12
source benches/measure/centroid.ctl
.endc
.end

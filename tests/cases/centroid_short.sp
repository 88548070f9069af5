Six readings where seven are expected
* ----------------------------------------------------------------------
* centroid_short.sp: centroid.ctl with a reading missing
* ----------------------------------------------------------------------
* expect step_min_mv -1e9 0

vx x 0 0
rx x 0 1k

.control
op
set vouts = ( 0.3579717 0.3719811 0.3859906 0.4000000 0.4140094 0.4280189 )
let ibright = 1e-9
let idark = 10e-12
source benches/measure/centroid.ctl
.endc
.end

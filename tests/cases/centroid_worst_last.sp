Largest error and least step at the last position
* ----------------------------------------------------------------------
* centroid_worst_last.sp: centroid.ctl picks a worst found late
* ----------------------------------------------------------------------
* Position 1 reads 1 mV high and position 7 reads 3 mV low, so the worst
* error is 3 mV and the least step (6 to 7) is 11.009 mV. The deviation
* keeps the sign, +1 mV at position 1 and -3 mV at position 7.
* expect max error_mv 3 0.0005
* expect max deviation_mv 1 0.0005
* expect min deviation_mv -3 0.0005
* expect step_min_mv 11.009 0.001

vx x 0 0
rx x 0 1k

.control
op
set vouts = ( 0.3589717 0.3719811 0.3859906 0.4000000 0.4140094 0.4280189 0.4390283 )
let ibright = 1e-9
let idark = 10e-12
source benches/measure/centroid.ctl
.endc
.end

Readings in falling order
* ----------------------------------------------------------------------
* centroid_reversed.sp: centroid.ctl with the positions swapped end to end
* ----------------------------------------------------------------------
* A centroid that runs backwards has a negative least step and large
* errors at both ends.
* expect step_min_mv -14.009 0.001
* expect max error_mv 84.057 0.001

vx x 0 0
rx x 0 1k

.control
op
set vouts = ( 0.4420283 0.4280189 0.4140094 0.4000000 0.3859906 0.3719811 0.3579717 )
let ibright = 1e-9
let idark = 10e-12
source benches/measure/centroid.ctl
.endc
.end

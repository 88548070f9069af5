A reading that is no number
* ----------------------------------------------------------------------
* centroid_garbled.sp: centroid.ctl with a garbled reading
* ----------------------------------------------------------------------
* The run must report an error rather than a figure.
* expect-error

vx x 0 0
rx x 0 1k

.control
op
set vouts = ( 0.3579717 0.3719811 volts 0.4000000 0.4140094 0.4280189 0.4420283 )
let ibright = 1e-9
let idark = 10e-12
source benches/measure/centroid.ctl
.endc
.end

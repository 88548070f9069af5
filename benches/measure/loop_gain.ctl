* ----------------------------------------------------------------------
* loop_gain.ctl: loop gain, crossing and phase margin from two probes
* ----------------------------------------------------------------------
* Expects the plot named by $pv to hold tv = -v(y)/v(x) from the voltage
* injection run, and the current plot to hold ti = i_y/i_x from the
* current injection run. Leaves pm (deg), fc (Hz) and g1 (dB at 1 Hz).
* A loop that never crosses unity gives pm = -1000.
.control
let t = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
let fc = -1
let g1 = -1000
let phc = -1180
meas ac fc when tdb=0 fall=1
meas ac g1 find tdb at=1
if fc > 0
  meas ac phc find tph at=fc
end
let pm = 180 + phc

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

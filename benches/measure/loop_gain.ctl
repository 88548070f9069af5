* ----------------------------------------------------------------------
* loop_gain.ctl: loop gain, crossing and phase margin from two probes
* ----------------------------------------------------------------------
* Expects the plot named by $pv to hold tv = -v(y)/v(x) from the voltage
* injection run, and the current plot to hold ti = i_y/i_x from the
* current injection run. Leaves pm (deg), fc (Hz), fr (Hz) and g1 (dB at
* 1 Hz). A loop that never crosses unity gives pm = -1000.
*
* A loop inside a closed integrating loop has a gain that starts below
* unity, rises through it near the outer crossing (fr) and falls through
* it near its own (fc). Its margin is read at the falling crossing. The
* phase there carries whole turns of the outer loop, so it is taken
* between -360 and 0 deg, where the inner loop's own phase lies. A loop
* with one crossing leaves fr at -1.
.control
let t = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
let fc = -1
let fr = -1
let g1 = -1000
let phc = -1180
meas ac fc when tdb=0 fall=1
meas ac g1 find tdb at=1

* Phase at the falling crossing
if fc > 0
  meas ac phc find tph at=fc
end

* Rising crossing, sought only where one must lie below fc
if fc > 0
  if tdb[0] < 0
    meas ac fr when tdb=0 rise=1
    while phc > 0
      let phc = phc - 360
    end
    while phc le -360
      let phc = phc + 360
    end
  end
end
let pm = 180 + phc

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

* ----------------------------------------------------------------------
* step_time.ctl: 10-90 % time of v(vout) in one step
* ----------------------------------------------------------------------
* Expects vfrom and vto (V) and tstep (s) in the current plot. Leaves rise
* in us, or 1e6 where either edge is missing.
.control
let v10 = vfrom + 0.1 * (vto - vfrom)
let v90 = vfrom + 0.9 * (vto - vfrom)
let t10 = -1
let t90 = -1
meas tran t10 when v(vout)=$&v10 cross=1 td=$&tstep
meas tran t90 when v(vout)=$&v90 cross=1 td=$&tstep
let rise = 1e6
if t10 > 0
  if t90 > t10
    let rise = (t90 - t10) * 1e6
  end
end

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

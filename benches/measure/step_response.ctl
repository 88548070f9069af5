* ----------------------------------------------------------------------
* step_response.ctl: wrong-way move and overshoot of one step
* ----------------------------------------------------------------------
* Expects tstep (start of the step, s), tend (end of the dwell, s) and
* vfinal (V) in the current plot. Leaves excursion, the largest move of
* v(vout) against the step from its value at tstep, and overshoot, the
* largest move beyond vfinal along the step, both over tstep to tend in
* mV, and 0 where there is none. A window with no samples gives 1e6.
.control
let t = time
let inside = (t ge tstep) & (t le tend)

* Value at the step instant, between the samples around it
let vlow = vecmin(v(vout)) - 1
let tbefore = vecmax(t * (t le tstep))
let tafter = vecmin(t + 1e9 * (t lt tstep))
let vbefore = vecmax((v(vout) - vlow) * (t eq tbefore)) + vlow
let vafter = vecmax((v(vout) - vlow) * (t eq tafter)) + vlow
let vstart = vafter
if tafter > tbefore
  let vstart = vbefore + (vafter - vbefore) * (tstep - tbefore) / (tafter - tbefore)
end

* Direction of the step
let direction = 1
if vfinal < vstart
  let direction = -1
end

* Largest moves against and past the step
let excursion = vecmax(-direction * (v(vout) - vstart) * inside) * 1e3
let overshoot = vecmax(direction * (v(vout) - vfinal) * inside) * 1e3
if excursion <= 0
  let excursion = 0
end
if overshoot <= 0
  let overshoot = 0
end

* Empty window
if vecmax(inside) = 0
  echo "step_response: no samples from $&tstep to $&tend s"
  let excursion = 1e6
  let overshoot = 1e6
end

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

* ----------------------------------------------------------------------
* settle_time.ctl: time for v(vout) to stay within a band of its end
* ----------------------------------------------------------------------
* Expects tstep (start of the step, s), tend (end of the dwell, s), vfinal
* (V), band (V) and hold (s) in the current plot. Leaves settle, the time
* from tstep after which v(vout) stays within vfinal +- band up to tend,
* in us. A step still outside the band within hold of tend has not
* settled, and gives 1e6.
.control
let t = time
let inside = (t ge tstep) & (t le tend)
let away = (abs(v(vout) - vfinal) gt band) & inside
let settle = 0

* Last sample outside the band, then the band edge between it and the next
let tlast = vecmax(t * away)
if tlast > tstep
  let tnext = vecmin(t + 1e9 * (t le tlast))
  let dlast = vecmax(abs(v(vout) - vfinal) * (t eq tlast))
  let dnext = vecmax(abs(v(vout) - vfinal) * (t eq tnext))
  let tedge = tnext
  if dlast > dnext
    let tedge = tlast + (tnext - tlast) * (dlast - band) / (dlast - dnext)
  end
  let settle = (tedge - tstep) * 1e6
  if tedge > tend - hold
    let settle = 1e6
  end
end

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

* ----------------------------------------------------------------------
* step_response.ctl: wrong-way move and overshoot of one step
* ----------------------------------------------------------------------
* Expects tstep (start of the step, s), tend (end of the dwell, s) and
* vfinal (V) in the current plot. Leaves excursion and overshoot over
* tstep to tend in mV, and 0 where there is none. excursion is the
* largest move of v(vout) against the step, taken from its value at tstep
* and from every later extreme along the step, so a reversal in the
* middle of the step counts. overshoot is the largest move beyond vfinal
* along the step. A window with no samples gives 1e6.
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

* Overshoot past the final value
let overshoot = vecmax(direction * (v(vout) - vfinal) * inside) * 1e3
if overshoot <= 0
  let overshoot = 0
end

* Window as a vector of its own, signed along the step
let excursion = 0
if vecmax(inside) > 0
  let sample = vector(length(t))
  let first = vecmin(sample + 1e9 * (t lt tstep))
  let last = vecmax(sample * (t le tend))
  let count = last - first + 1
  let along = direction * v(vout)
  let along = along[first, last]

  * Fall from the running maximum. The control language has no
  * cumulative maximum and a loop over samples takes seconds, so a sparse
  * table is used: at width w, table[i] is the maximum of along[i] to
  * along[i+w-1], and samples w-1 to 2w-2 read their running maximum from
  * table[0] and table[j-w+1].
  let table = along
  let width = 1
  let drop = 0
  while width <= count
    let size = width
    if count - width + 1 < size
      let size = count - width + 1
    end
    let head = table[0]
    let reach = table[0, size - 1]
    let reach = reach * (reach ge head) + head * (reach lt head)
    let fall = vecmax(reach - along[width - 1, width + size - 2])
    if fall > drop
      let drop = fall
    end
    if 2 * width <= count
      let lower = table[0, count - 2 * width]
      let upper = table[width, count - width]
      let table = lower * (lower ge upper) + upper * (lower lt upper)
    end
    let width = 2 * width
  end

  * Fall from the value at the step instant
  let fall = direction * vstart - vecmin(along)
  if fall > drop
    let drop = fall
  end
  let excursion = drop * 1e3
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

* ----------------------------------------------------------------------
* node_settle.ctl: time for a node to stay near its end value
* ----------------------------------------------------------------------
* Expects node (a vector of the current plot, V), tstep (start of the
* step, s), tend (end of the dwell, s) and band (V). Leaves reach, the
* time from tstep after which node stays within band of its value at
* tend, in us, and 0 where it never leaves the band. A window with no
* samples gives 1e6.
.control
let t = time
let inside = (t ge tstep) & (t le tend)
let reach = 1e6

if vecmax(inside) > 0
  * End value, at the last sample of the window
  let nlow = vecmin(node) - 1
  let tlast = vecmax(t * inside)
  let nend = vecmax((node - nlow) * (t eq tlast)) + nlow

  * Last sample outside the band, then the band edge after it
  let away = (abs(node - nend) gt band) & inside
  let reach = 0
  let tout = vecmax(t * away)
  if tout > tstep
    let tin = vecmin(t + 1e9 * (t le tout))
    let dout = vecmax(abs(node - nend) * (t eq tout))
    let din = vecmax(abs(node - nend) * (t eq tin))
    let tedge = tin
    if dout > din
      let tedge = tout + (tin - tout) * (dout - band) / (dout - din)
    end
    let reach = (tedge - tstep) * 1e6
  end
end

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

* ----------------------------------------------------------------------
* selects.ctl: one-hot check of idle and sel1..sel7 in every window
* ----------------------------------------------------------------------
* Expects v(vdd), v(idle) and v(sel1)..v(sel7) in the current transient
* plot, and the vectors tfirst (first strobe, s), tdwell (strobe period, s)
* and tstop (end of the run, s). Window 0 ends 20 us before the first
* strobe, window k (1 to 7) runs from 100 us after strobe k to 20 us before
* strobe k+1, and window 8 from 100 us after strobe 8 to tstop. Idle must
* be high in windows 0 and 8 and low in 1 to 7, and sel_k high in window k
* alone, all beyond 90 % and 10 % of vdd. Leaves faults, the number of
* wrong outputs over all windows.
.control
let t = time
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let faults = 0
let window = 0
while window le 8
  let start = tfirst + (window - 1) * tdwell + 100e-6
  let stop = tfirst + window * tdwell - 20e-6
  if window = 0
    let start = 100e-6
  end
  if window = 8
    let stop = tstop
  end
  let inside = (t ge start) & (t le stop)
  let outside = 1 - inside

  * idle
  let lowest = vecmin(v(idle) + outside * 10)
  let highest = vecmax(v(idle) * inside)
  let wanted = (window = 0) | (window = 8)
  if wanted
    if lowest < high
      let faults = faults + 1
      echo "selects: idle not high in window $&window"
    end
  else
    if highest > low
      let faults = faults + 1
      echo "selects: idle high in window $&window"
    end
  end

  * sel1 to sel7
  foreach k 1 2 3 4 5 6 7
    let lowest = vecmin(v(sel$k) + outside * 10)
    let highest = vecmax(v(sel$k) * inside)
    if window = $k
      if lowest < high
        let faults = faults + 1
        echo "selects: sel$k not high in window $&window"
      end
    else
      if highest > low
        let faults = faults + 1
        echo "selects: sel$k high in window $&window"
      end
    end
  end

  let window = window + 1
end

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

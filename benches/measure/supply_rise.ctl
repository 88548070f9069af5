* ----------------------------------------------------------------------
* supply_rise.ctl: supply current rise with each test injection
* ----------------------------------------------------------------------
* Expects i(vdd) in the current transient plot, and the vectors tfirst
* (first strobe, s) and tdwell (strobe period, s). Dwell k (1 to 7) is the
* injection into input k and dwell 8 the idle that follows. Each mean is
* taken over the last 5 ms of a dwell, less 20 us before the next strobe.
* Prints idd_idle_na and idd_rise_na for each position, and leaves
* rise_min (nA). The supply sinks current, so a mean that is not
* negative, or a window past the end of the run, is a missed reading and
* gives -1e6. A failed meas here leaves 0, not its old value.
.control
let tend = time[length(time) - 1]
let idle_avg = 1
let idle_from = tfirst + 7 * tdwell + 5e-3
let idle_to = tfirst + 8 * tdwell - 20e-6
meas tran idle_avg avg i(vdd) from=$&idle_from to=$&idle_to
let idle_na = -idle_avg * 1e9
echo "idd_idle_na = $&idle_na"

let rise_min = 1e6
foreach k 1 2 3 4 5 6 7
  let dwell_avg = 1
  let dwell_from = tfirst + ($k - 1) * tdwell + 5e-3
  let dwell_to = tfirst + $k * tdwell - 20e-6
  meas tran dwell_avg avg i(vdd) from=$&dwell_from to=$&dwell_to
  let rise = -dwell_avg * 1e9 - idle_na
  if dwell_avg >= 0 or idle_avg >= 0 or idle_to > tend
    echo "supply_rise: no supply reading at position $k"
    let rise = -1e6
  end
  echo "idd_rise_na = $&rise"
  if rise < rise_min
    let rise_min = rise
  end
end

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

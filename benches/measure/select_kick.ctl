* ----------------------------------------------------------------------
* select_kick.ctl: largest select-edge kick on a dark input
* ----------------------------------------------------------------------
* Expects v(in1) .. v(in7) in the current transient plot, and tfirst
* (first strobe, s) and tdwell (strobe period, s). At strobe n (0 to 7)
* select n falls and select n + 1 rises, so every other input is dark on
* both sides of that edge. Its kick is the largest move within 2 us of the
* strobe from its value 1 us before. Leaves kick (mV). A strobe past the
* end of the run is a missed reading and gives 1e6.
.control
let tend = time[length(time) - 1]
let kick = 0
let edge = 0
while edge < 8
  let te = tfirst + edge * tdwell
  let tpre = te - 1e-6
  let tpost = te + 2e-6
  if tpost > tend
    echo "select_kick: no samples after the strobe at $&te s"
    let kick = 1e6
  end
  foreach j 1 2 3 4 5 6 7
    if $j = edge
      continue
    end
    if $j = edge + 1
      continue
    end
    let vpre = 0
    let vlow = 0
    let vhigh = 0
    meas tran vpre find v(in$j) at=$&tpre
    meas tran vlow min v(in$j) from=$&te to=$&tpost
    meas tran vhigh max v(in$j) from=$&te to=$&tpost
    let move = 1e3 * abs(vhigh - vpre)
    if abs(vpre - vlow) > abs(vhigh - vpre)
      let move = 1e3 * abs(vpre - vlow)
    end
    if move > kick
      let kick = move
    end
  end
  let edge = edge + 1
end

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

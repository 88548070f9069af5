* ----------------------------------------------------------------------
* select_kick.ctl: largest select-edge kick on a dark input
* ----------------------------------------------------------------------
* Expects v(in1) .. v(in7) in the current transient plot, and tfirst
* (first strobe, s) and tdwell (strobe period, s). At strobe n (0 to 7)
* select n falls and select n + 1 rises, so every other input is dark on
* both sides of that edge. Its kick is the move from 1 us before the
* strobe to 5 us after it, far sooner than any loop answers. Leaves kick
* (mV). A strobe past the end of the run is a missed reading and gives
* 1e6.
.control
let tend = time[length(time) - 1]
let kick = 0
foreach edge 0 1 2 3 4 5 6 7
  let te = tfirst + $edge * tdwell
  let tpre = te - 1e-6
  let tpost = te + 5e-6
  let missed = tpost gt tend
  if missed
    echo "select_kick: no samples after the strobe at $&te s"
    let kick = 1e6
  end
  foreach j 1 2 3 4 5 6 7
    let lit = ($j eq $edge) or ($j eq $edge + 1) or missed
    if lit = 0
      let vpre = 0
      let vpost = 0
      meas tran vpre find v(in$j) at=$&tpre
      meas tran vpost find v(in$j) at=$&tpost
      let move = 1e3 * abs(vpost - vpre)
      if move > kick
        let kick = move
      end
    end
  end
end

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

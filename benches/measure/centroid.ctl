* ----------------------------------------------------------------------
* centroid.ctl: centroid error and least step over the seven positions
* ----------------------------------------------------------------------
* Expects the list $vouts of seven Vout readings (V), the spot on input 1
* to 7 in turn, and the vectors ibright and idark (A) in the current plot.
* The ideal is the mean of the nominal positions weighted by the input
* currents. Prints deviation_mv (Vout less the ideal) and error_mv (its
* size) for each position, and step_min_mv once.
.control
let psum = 0.355 + 0.370 + 0.385 + 0.400 + 0.415 + 0.430 + 0.445
let kpos = 0
let stepmin = 1e9
let vprev = -1
foreach vo $vouts
  let kpos = kpos + 1
  let pk = 0.355 + (kpos - 1) * 0.015
  let ideal = (idark * (psum - pk) + ibright * pk) / (6 * idark + ibright)
  let deviation = ($vo - ideal) * 1e3
  let err = abs(deviation)
  echo "deviation_mv = $&deviation"
  echo "error_mv = $&err"
  if kpos > 1
    let rise = ($vo - vprev) * 1e3
    if rise < stepmin
      let stepmin = rise
    end
  end
  let vprev = $vo
end
if kpos ne 7
  echo "centroid: $&kpos readings, not 7"
  let stepmin = -1e9
end
echo "step_min_mv = $&stepmin"

* source reads this file as an empty circuit of its own; removing it makes
* the bench's circuit current again
remcirc
.endc

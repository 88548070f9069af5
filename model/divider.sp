ALCENT model parameters, divider taps
* ----------------------------------------------------------------------
* divider.sp: each tap as a fraction of the reference span
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vlo lo 0 0.355
vhi hi 0 0.445
xdiv 0 lo hi p1 p2 p3 p4 p5 p6 p7 alcent_divider

.control
op
let span = v(hi) - v(lo)
foreach k 1 2 3 4 5 6 7
  let tap_$k = (v(p$k) - v(lo)) / span
  print tap_$k
end
let r_div = span / i(vlo)
print r_div
.endc
.end

ALCENT macro alone, static centroid, spot on each input
* ----------------------------------------------------------------------
* core.sp: operating-point centroid of the drawn macro
* ----------------------------------------------------------------------

.include spice/alcent_cell.spice
.include spice/alcent_array.spice
.include spice/alcent_core.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 {vdd}
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Test mode off
xoff sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd 0  bench_test_off

* Photodiodes, 10 pA dark, 0.5 pF
i1 in1 0 dc 10p
i2 in2 0 dc 10p
i3 in3 0 dc 10p
i4 in4 0 dc 10p
i5 in5 0 dc 10p
i6 in6 0 dc 10p
i7 in7 0 dc 10p
cpd1 in1 0 0.5p
cpd2 in2 0 0.5p
cpd3 in3 0 0.5p
cpd4 in4 0 0.5p
cpd5 in5 0 0.5p
cpd6 in6 0 0.5p
cpd7 in7 0 0.5p

* Macro with its loops closed as the top level closes them: sense on in,
* fb and inn on vout, drive on outa
xdut vdd 0 in1 in2 in3 in4 in5 in6 in7
+ in1 in2 in3 in4 in5 in6 in7
+ vout vout vout vref_lo vref_hi vpd ibias itest
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle outa outa  alcent_core
cload vout 0 5p

.control
set vouts = ( )
foreach k 1 2 3 4 5 6 7
  alter i1 dc = 10p
  alter i2 dc = 10p
  alter i3 dc = 10p
  alter i4 dc = 10p
  alter i5 dc = 10p
  alter i6 dc = 10p
  alter i7 dc = 10p
  alter i$k dc = 1n
  op
  let vo_mv = v(vout) * 1e3
  echo "vout_mv = $&vo_mv"
  set vouts = ( $vouts $&v(vout) )
end

let ibright = 1e-9
let idark = 10e-12
source benches/measure/centroid.ctl
.endc
.end

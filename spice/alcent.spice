* ----------------------------------------------------------------------
* alcent.spice: centroid IP, analog top level
* ----------------------------------------------------------------------

.include alcent_cell.spice
.include alcent_array.spice
.include alcent_core.spice

* ======================================================================
* Top level
* ======================================================================

.subckt alcent vdd vss
+ in1 in2 in3 in4 in5 in6 in7
+ vout vref_lo vref_hi vpd ibias itest
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle

xcore vdd vss in1 in2 in3 in4 in5 in6 in7
+ in1 in2 in3 in4 in5 in6 in7
+ vout vout vout vref_lo vref_hi vpd ibias itest
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle outa outa  alcent_core

.ends alcent

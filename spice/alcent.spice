* ----------------------------------------------------------------------
* alcent.spice: centroid IP, analog top level
* ----------------------------------------------------------------------

.include alcent_cell.spice
.include alcent_array.spice

* ======================================================================
* Core with open loops
* ======================================================================
* sense1..sense7, fb, the buffer's inverting input inn and the mirror
* driver's input drive are brought out with outa, so that the loop benches
* can break each input loop, the output loop, the buffer's own loop and the
* mirror's gate loop on the real netlist.

.subckt alcent_core vdd vss
+ in1 in2 in3 in4 in5 in6 in7
+ sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ vout fb inn vref_lo vref_hi vpd ibias itest
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle outa drive

* Cells and divider
xarray vdd vss in1 in2 in3 in4 in5 in6 in7
+ sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ vpd vref_lo vref_hi fb outa outb nbias inj
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 clamp  alcent_array

* Integrator and output buffer
xagg  vdd vss outa drive outb lift nbias  alcent_aggregator
xbuf  vdd vss outb inn vout pbias lift  alcent_buffer

* Bias and test injection
xbias vdd vss ibias nbias pbias   alcent_bias
xclp  vdd vss ibias vpd clamp     alcent_clamp
xinj  vss vpd itest idle inj      alcent_injector

* Wire loads from the array to the output stage, about 100 um each
cw_outb   outb   vss 15f
cw_outa   outa   vss 15f
cw_vout   vout   vss 15f
cw_pbias  pbias  vss 15f
cw_drive  drive  vss 15f
cw_clamp  clamp  vss 15f

.ends alcent_core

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

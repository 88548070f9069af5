* ----------------------------------------------------------------------
* alcent_core.spice: centroid macro with its loops open
* ----------------------------------------------------------------------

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

.ends alcent_core

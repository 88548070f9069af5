* ----------------------------------------------------------------------
* alcent_array.spice: seven input cells and the position divider
* ----------------------------------------------------------------------

.subckt alcent_array vdd vss
+ in1 in2 in3 in4 in5 in6 in7
+ sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ vpd lo hi fb outa outb nbias inj
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 clamp

* Position divider
xdiv vss lo hi p1 p2 p3 p4 p5 p6 p7  alcent_divider

* Input cells
x1 vdd vss in1 sense1 vpd p1 fb outa outb nbias inj sel1 clamp  alcent_cell
x2 vdd vss in2 sense2 vpd p2 fb outa outb nbias inj sel2 clamp  alcent_cell
x3 vdd vss in3 sense3 vpd p3 fb outa outb nbias inj sel3 clamp  alcent_cell
x4 vdd vss in4 sense4 vpd p4 fb outa outb nbias inj sel4 clamp  alcent_cell
x5 vdd vss in5 sense5 vpd p5 fb outa outb nbias inj sel5 clamp  alcent_cell
x6 vdd vss in6 sense6 vpd p6 fb outa outb nbias inj sel6 clamp  alcent_cell
x7 vdd vss in7 sense7 vpd p7 fb outa outb nbias inj sel7 clamp  alcent_cell

.ends alcent_array

* ----------------------------------------------------------------------
* alcent_cell.spice: one input channel of the centroid array
* ----------------------------------------------------------------------

.subckt alcent_cell vdd vss in sense vpd pos fb outa outb nbias inj sel clamp

* Active-input mirror
xamp  vdd vss vpd sense gate nbias  alcent_opamp
xast  vdd vss sense vpd nbias gate clamp  alcent_assist
xfol  vdd vss gate in tail          alcent_follower

* Tail-steered pair and test switch
xpair vdd tail pos fb outa outb     alcent_pair
xsw   vss sel inj in                alcent_switch

.ends alcent_cell

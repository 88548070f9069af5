ALCENT model parameters, follower and 1:5 mirror gain
* ----------------------------------------------------------------------
* follower.sp: mirror output per input current, gate voltage
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vpd vpd 0 0.5
vpos pos 0 @P4@
vdrain drain 0 @P4@

* Ideal input loop: the gate is driven until the input sits at vpd
iph in 0 dc 10p
bgate gate 0 v = 0.9 + 1e4 * (v(vpd) - v(in))

* Follower with its pair as the tail load, both sides balanced
xfol vdd 0 gate in tailout alcent_follower
vmt tailout tail 0
xpair vdd tail pos pos drain drain alcent_pair

.control
alter iph dc = 10p
op
let k_dark = i(vmt) / 10p
let vgs_dark = v(gate) - v(in)
let vtail_dark = v(tail)
let in_error_mv_dark = (v(in) - v(vpd)) * 1e3
print k_dark vgs_dark vtail_dark in_error_mv_dark

alter iph dc = 1n
op
let k_bright = i(vmt) / 1n
let vgs_bright = v(gate) - v(in)
let vtail_bright = v(tail)
let in_error_mv_bright = (v(in) - v(vpd)) * 1e3
print k_bright vgs_bright vtail_bright in_error_mv_bright
.endc
.end

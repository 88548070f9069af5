ALCENT model parameters, op-amp slew current and gate capacitance
* ----------------------------------------------------------------------
* opamp.sp: output current against input difference, gate capacitance
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vpd vpd 0 0.5
iib 0 ibias dc 1n
xbias vdd 0 ibias nbias pbias alcent_bias

* Op-amp alone, output held at the gate voltage, inn swept by vd
vd vd 0 0
einn inn vpd vd 0 1
vgate gatehold 0 @VGATE@
xamp vdd 0 vpd inn ampout nbias alcent_opamp
vmout ampout gatehold 0

* Closed input loop at the dark level for the gate capacitance
iph in 0 dc 10p
cpd in 0 0.5p
iac 0 gate dc 0 ac 1
xloop vdd 0 vpd in gate nbias alcent_opamp
xfol vdd 0 gate in tail alcent_follower
vtail tail 0 @VTAIL@

.control
dc vd -0.2 0.2 2m
wrdata opamp.txt i(vmout)
ac lin 1 10k 10k
let c_gate = imag(1 / v(gate)) / (2 * pi * 10k)
print c_gate
.endc
.end

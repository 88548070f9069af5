ALCENT model parameters, aggregator ratio and node capacitances
* ----------------------------------------------------------------------
* aggregator.sp: outb current per outa current, outa and outb nodes
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}

* A bias block from a 1 nA bench current for each aggregator's driver
* floor. A shared nbias would carry the ac test current of one aggregator
* into the others through the floor's gate.
vrail nrail 0 dc 1.8
ibias1 nrail ibias1 dc 1n
xbias1 vdd 0 ibias1 nbias1 pbias1 alcent_bias
ibias4 nrail ibias4 dc 1n
xbias4 vdd 0 ibias4 nbias4 pbias4 alcent_bias
ibias7 nrail ibias7 dc 1n
xbias7 vdd 0 ibias7 nbias7 pbias7 alcent_bias
ibias5 nrail ibias5 dc 1n
xbias5 vdd 0 ibias5 nbias5 pbias5 alcent_bias
ibias6 nrail ibias6 dc 1n
xbias6 vdd 0 ibias6 nbias6 pbias6 alcent_bias

* One aggregator for each outb level, outa fed the line A current and the
* gate driver's input joined to outa as at the top level
ia1 0 outa1 dc @IA@
ia4 0 outa4 dc @IA@
ia7 0 outa7 dc @IA@
vb1 outb1 0 @P1@
vb4 outb4 0 @P4@ ac 1
vb7 outb7 0 @P7@
xagg1 vdd 0 outa1 outa1 outb1 lift1 nbias1 alcent_aggregator
xagg4 vdd 0 outa4 outa4 outb4 lift4 nbias4 alcent_aggregator
xagg7 vdd 0 outa7 outa7 outb7 lift7 nbias7 alcent_aggregator

* Diode node: its slope from a tenfold current, its capacitance by ac
ia5 0 outa5 dc @IA@ ac 1
ia6 0 outa6 dc @IA_HIGH@
vb5 outb5 0 @P4@
vb6 outb6 0 @P4@
xagg5 vdd 0 outa5 outa5 outb5 lift5 nbias5 alcent_aggregator
xagg6 vdd 0 outa6 outa6 outb6 lift6 nbias6 alcent_aggregator

.control
op
* The sources sink what the aggregator draws from outb
let r_1 = -i(vb1) / @IA@
let r_4 = -i(vb4) / @IA@
let r_7 = -i(vb7) / @IA@
let outa = v(outa4)
let outa_high = v(outa6)
print r_1 r_4 r_7 outa outa_high
ac lin 1 10k 10k
let c_int = -imag(i(vb4)) / (2 * pi * 10k)
let c_outa = imag(1 / v(outa5)) / (2 * pi * 10k)
print c_int c_outa
.endc
.end

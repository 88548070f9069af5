ALCENT model parameters, aggregator ratio and node capacitances
* ----------------------------------------------------------------------
* aggregator.sp: outb current per outa current, outa and outb nodes
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}

* One aggregator for each outb level, outa fed the line A current and the
* gate driver's input joined to outa as at the top level
ia1 0 outa1 dc @IA@
ia4 0 outa4 dc @IA@
ia7 0 outa7 dc @IA@
vb1 outb1 0 @P1@
vb4 outb4 0 @P4@ ac 1
vb7 outb7 0 @P7@
xagg1 vdd 0 outa1 outa1 outb1 lift1 alcent_aggregator
xagg4 vdd 0 outa4 outa4 outb4 lift4 alcent_aggregator
xagg7 vdd 0 outa7 outa7 outb7 lift7 alcent_aggregator

* Diode node: its slope from a tenfold current, its capacitance by ac
ia5 0 outa5 dc @IA@ ac 1
ia6 0 outa6 dc @IA_HIGH@
vb5 outb5 0 @P4@
vb6 outb6 0 @P4@
xagg5 vdd 0 outa5 outa5 outb5 lift5 alcent_aggregator
xagg6 vdd 0 outa6 outa6 outb6 lift6 alcent_aggregator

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

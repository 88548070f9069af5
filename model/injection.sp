ALCENT model parameters, test injection and input leakage
* ----------------------------------------------------------------------
* injection.sp: injected current per itest, switch leakage when idle
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vpd vpd 0 0.5
vlow low 0 0
vhigh high 0 {vdd}

* Injection on: idle low, the switch selected, the input held at vpd
iton 0 itest_on dc 1n
xinjon 0 vpd itest_on low injon alcent_injector
xswon 0 high injon inon alcent_switch
vinon inon 0 0.5

* Injection off: idle high, the switch deselected
itoff 0 itest_off dc 1n
xinjoff 0 vpd itest_off high injoff alcent_injector
xswoff 0 low injoff inoff alcent_switch
vinoff inoff 0 0.5

.control
op
* Both sources give what the switch draws from the input
let injection = -i(vinon) / 1n
let i_leak = -i(vinoff)
print injection i_leak
.endc
.end

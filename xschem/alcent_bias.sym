v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_bias.sym: symbol of alcent_bias
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 200 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {vss} -55 34 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ibias dir=inout}
T {ibias} -55 74 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=nbias dir=inout}
T {nbias} -55 114 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=pbias dir=inout}
T {pbias} -55 154 0 0 0.2 0.2 {}
T {@symname} -60 210 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_divider.sym: symbol of alcent_divider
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
B 4 -60 -20 60 400 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
T {vss} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=lo dir=inout}
T {lo} -55 34 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=hi dir=inout}
T {hi} -55 74 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=p1 dir=inout}
T {p1} -55 114 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=p2 dir=inout}
T {p2} -55 154 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=p3 dir=inout}
T {p3} -55 194 0 0 0.2 0.2 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=p4 dir=inout}
T {p4} -55 234 0 0 0.2 0.2 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=p5 dir=inout}
T {p5} -55 274 0 0 0.2 0.2 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=p6 dir=inout}
T {p6} -55 314 0 0 0.2 0.2 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=p7 dir=inout}
T {p7} -55 354 0 0 0.2 0.2 {}
T {@symname} -60 410 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}

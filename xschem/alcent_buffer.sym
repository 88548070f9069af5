v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_buffer.sym: symbol of alcent_buffer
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
B 4 -60 -20 60 260 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {vss} -55 34 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=in dir=inout}
T {in} -55 74 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=inn dir=inout}
T {inn} -55 114 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=out dir=inout}
T {out} -55 154 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=pbias dir=inout}
T {pbias} -55 194 0 0 0.2 0.2 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=lift dir=inout}
T {lift} -55 234 0 0 0.2 0.2 {}
T {@symname} -60 290 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_aggregator.sym: current mirror and integrating capacitor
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
B 4 -60 -20 60 140 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {vss} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=outa dir=inout}
T {outa} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=drive dir=in}
T {drive} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=outb dir=inout}
T {outb} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=lift dir=out}
T {lift} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=nbias dir=in}
T {nbias} -55 114 0 0 0.2 0.2 {}
T {@symname} -55 150 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}

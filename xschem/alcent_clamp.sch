v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_clamp.sch: gate clamp line for the slew assists
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=vpd}
C {opin.sym} -400 -40 0 0 {name=p5 lab=clamp}
T {Thirty-two replicas of the input follower share 0.5 nA with their sources on vpd, so the line sits where} -400 -680 0 0 0.2 0.2 {}
T {a follower carries about 16 pA. A gate that goes dark is pulled down to it and no further.} -400 -640 0 0 0.2 0.2 {}
T {The charge that an assist dumps on the line returns to vpd through the replicas.} -400 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=copy}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {ibias diode unit, 31 pA} -60 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=M2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l5 lab=copy}
C {lab_pin.sym} 140 -100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 180 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l8 lab=vss}
T {ibias diode unit, 31 pA} 100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 0 {name=M3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l9 lab=copy}
C {lab_pin.sym} 300 -100 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 340 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 340 -100 0 1 {name=l12 lab=vss}
T {ibias diode unit, 31 pA} 260 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=M4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l13 lab=copy}
C {lab_pin.sym} 460 -100 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 500 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 -100 0 1 {name=l16 lab=vss}
T {ibias diode unit, 31 pA} 420 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -100 0 0 {name=M5 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l17 lab=copy}
C {lab_pin.sym} 620 -100 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 660 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 660 -100 0 1 {name=l20 lab=vss}
T {ibias diode unit, 31 pA} 580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M6 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=copy}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l24 lab=vss}
T {ibias diode unit, 31 pA} 740 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=M7 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -130 0 1 {name=l25 lab=copy}
C {lab_pin.sym} 940 -100 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 980 -70 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 980 -100 0 1 {name=l28 lab=vss}
T {ibias diode unit, 31 pA} 900 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=M8 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -130 0 1 {name=l29 lab=copy}
C {lab_pin.sym} 1100 -100 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1140 -70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1140 -100 0 1 {name=l32 lab=vss}
T {ibias diode unit, 31 pA} 1060 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M9 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l33 lab=copy}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=vss}
T {ibias diode unit, 31 pA} -60 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 100 0 0 {name=M10 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 70 0 1 {name=l37 lab=copy}
C {lab_pin.sym} 140 100 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 180 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 180 100 0 1 {name=l40 lab=vss}
T {ibias diode unit, 31 pA} 100 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 0 {name=M11 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l41 lab=copy}
C {lab_pin.sym} 300 100 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 340 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 340 100 0 1 {name=l44 lab=vss}
T {ibias diode unit, 31 pA} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=M12 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l45 lab=copy}
C {lab_pin.sym} 460 100 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 500 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 500 100 0 1 {name=l48 lab=vss}
T {ibias diode unit, 31 pA} 420 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=M13 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l49 lab=copy}
C {lab_pin.sym} 620 100 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 660 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 660 100 0 1 {name=l52 lab=vss}
T {ibias diode unit, 31 pA} 580 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M14 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l53 lab=copy}
C {lab_pin.sym} 780 100 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 820 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l56 lab=vss}
T {ibias diode unit, 31 pA} 740 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=M15 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=l57 lab=copy}
C {lab_pin.sym} 940 100 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 980 130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 980 100 0 1 {name=l60 lab=vss}
T {ibias diode unit, 31 pA} 900 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=M16 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 70 0 1 {name=l61 lab=copy}
C {lab_pin.sym} 1100 100 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 1140 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1140 100 0 1 {name=l64 lab=vss}
T {ibias diode unit, 31 pA} 1060 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M17 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l66 lab=copy}
C {lab_pin.sym} 20 330 0 1 {name=l67 lab=copy}
C {lab_pin.sym} 20 300 0 1 {name=l68 lab=vdd}
T {diode, 0.5 nA} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 300 0 0 {name=M18 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 270 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 140 300 0 0 {name=l70 lab=copy}
C {lab_pin.sym} 180 330 0 1 {name=l71 lab=clamp}
C {lab_pin.sym} 180 300 0 1 {name=l72 lab=vdd}
T {matched to M17} 100 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=M19 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l73 lab=clamp}
C {lab_pin.sym} 300 300 0 0 {name=l74 lab=clamp}
C {lab_pin.sym} 340 330 0 1 {name=l75 lab=vpd}
C {lab_pin.sym} 340 300 0 1 {name=l76 lab=vss}
T {follower replica, 16 pA} 260 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M20 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l77 lab=clamp}
C {lab_pin.sym} 460 300 0 0 {name=l78 lab=clamp}
C {lab_pin.sym} 500 330 0 1 {name=l79 lab=vpd}
C {lab_pin.sym} 500 300 0 1 {name=l80 lab=vss}
T {follower replica, 16 pA} 420 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=M21 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l81 lab=clamp}
C {lab_pin.sym} 620 300 0 0 {name=l82 lab=clamp}
C {lab_pin.sym} 660 330 0 1 {name=l83 lab=vpd}
C {lab_pin.sym} 660 300 0 1 {name=l84 lab=vss}
T {follower replica, 16 pA} 580 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M22 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l85 lab=clamp}
C {lab_pin.sym} 780 300 0 0 {name=l86 lab=clamp}
C {lab_pin.sym} 820 330 0 1 {name=l87 lab=vpd}
C {lab_pin.sym} 820 300 0 1 {name=l88 lab=vss}
T {follower replica, 16 pA} 740 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M23 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l89 lab=clamp}
C {lab_pin.sym} 940 300 0 0 {name=l90 lab=clamp}
C {lab_pin.sym} 980 330 0 1 {name=l91 lab=vpd}
C {lab_pin.sym} 980 300 0 1 {name=l92 lab=vss}
T {follower replica, 16 pA} 900 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 300 0 0 {name=M24 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 270 0 1 {name=l93 lab=clamp}
C {lab_pin.sym} 1100 300 0 0 {name=l94 lab=clamp}
C {lab_pin.sym} 1140 330 0 1 {name=l95 lab=vpd}
C {lab_pin.sym} 1140 300 0 1 {name=l96 lab=vss}
T {follower replica, 16 pA} 1060 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M25 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l97 lab=clamp}
C {lab_pin.sym} -20 500 0 0 {name=l98 lab=clamp}
C {lab_pin.sym} 20 530 0 1 {name=l99 lab=vpd}
C {lab_pin.sym} 20 500 0 1 {name=l100 lab=vss}
T {follower replica, 16 pA} -60 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 500 0 0 {name=M26 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 470 0 1 {name=l101 lab=clamp}
C {lab_pin.sym} 140 500 0 0 {name=l102 lab=clamp}
C {lab_pin.sym} 180 530 0 1 {name=l103 lab=vpd}
C {lab_pin.sym} 180 500 0 1 {name=l104 lab=vss}
T {follower replica, 16 pA} 100 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 500 0 0 {name=M27 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l105 lab=clamp}
C {lab_pin.sym} 300 500 0 0 {name=l106 lab=clamp}
C {lab_pin.sym} 340 530 0 1 {name=l107 lab=vpd}
C {lab_pin.sym} 340 500 0 1 {name=l108 lab=vss}
T {follower replica, 16 pA} 260 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=M28 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 470 0 1 {name=l109 lab=clamp}
C {lab_pin.sym} 460 500 0 0 {name=l110 lab=clamp}
C {lab_pin.sym} 500 530 0 1 {name=l111 lab=vpd}
C {lab_pin.sym} 500 500 0 1 {name=l112 lab=vss}
T {follower replica, 16 pA} 420 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 500 0 0 {name=M29 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l113 lab=clamp}
C {lab_pin.sym} 620 500 0 0 {name=l114 lab=clamp}
C {lab_pin.sym} 660 530 0 1 {name=l115 lab=vpd}
C {lab_pin.sym} 660 500 0 1 {name=l116 lab=vss}
T {follower replica, 16 pA} 580 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M30 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l117 lab=clamp}
C {lab_pin.sym} 780 500 0 0 {name=l118 lab=clamp}
C {lab_pin.sym} 820 530 0 1 {name=l119 lab=vpd}
C {lab_pin.sym} 820 500 0 1 {name=l120 lab=vss}
T {follower replica, 16 pA} 740 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 500 0 0 {name=M31 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 470 0 1 {name=l121 lab=clamp}
C {lab_pin.sym} 940 500 0 0 {name=l122 lab=clamp}
C {lab_pin.sym} 980 530 0 1 {name=l123 lab=vpd}
C {lab_pin.sym} 980 500 0 1 {name=l124 lab=vss}
T {follower replica, 16 pA} 900 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 500 0 0 {name=M32 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 470 0 1 {name=l125 lab=clamp}
C {lab_pin.sym} 1100 500 0 0 {name=l126 lab=clamp}
C {lab_pin.sym} 1140 530 0 1 {name=l127 lab=vpd}
C {lab_pin.sym} 1140 500 0 1 {name=l128 lab=vss}
T {follower replica, 16 pA} 1060 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M33 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l129 lab=clamp}
C {lab_pin.sym} -20 700 0 0 {name=l130 lab=clamp}
C {lab_pin.sym} 20 730 0 1 {name=l131 lab=vpd}
C {lab_pin.sym} 20 700 0 1 {name=l132 lab=vss}
T {follower replica, 16 pA} -60 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 700 0 0 {name=M34 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 670 0 1 {name=l133 lab=clamp}
C {lab_pin.sym} 140 700 0 0 {name=l134 lab=clamp}
C {lab_pin.sym} 180 730 0 1 {name=l135 lab=vpd}
C {lab_pin.sym} 180 700 0 1 {name=l136 lab=vss}
T {follower replica, 16 pA} 100 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 700 0 0 {name=M35 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l137 lab=clamp}
C {lab_pin.sym} 300 700 0 0 {name=l138 lab=clamp}
C {lab_pin.sym} 340 730 0 1 {name=l139 lab=vpd}
C {lab_pin.sym} 340 700 0 1 {name=l140 lab=vss}
T {follower replica, 16 pA} 260 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 700 0 0 {name=M36 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l141 lab=clamp}
C {lab_pin.sym} 460 700 0 0 {name=l142 lab=clamp}
C {lab_pin.sym} 500 730 0 1 {name=l143 lab=vpd}
C {lab_pin.sym} 500 700 0 1 {name=l144 lab=vss}
T {follower replica, 16 pA} 420 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 700 0 0 {name=M37 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l145 lab=clamp}
C {lab_pin.sym} 620 700 0 0 {name=l146 lab=clamp}
C {lab_pin.sym} 660 730 0 1 {name=l147 lab=vpd}
C {lab_pin.sym} 660 700 0 1 {name=l148 lab=vss}
T {follower replica, 16 pA} 580 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M38 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l149 lab=clamp}
C {lab_pin.sym} 780 700 0 0 {name=l150 lab=clamp}
C {lab_pin.sym} 820 730 0 1 {name=l151 lab=vpd}
C {lab_pin.sym} 820 700 0 1 {name=l152 lab=vss}
T {follower replica, 16 pA} 740 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 700 0 0 {name=M39 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=l153 lab=clamp}
C {lab_pin.sym} 940 700 0 0 {name=l154 lab=clamp}
C {lab_pin.sym} 980 730 0 1 {name=l155 lab=vpd}
C {lab_pin.sym} 980 700 0 1 {name=l156 lab=vss}
T {follower replica, 16 pA} 900 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 700 0 0 {name=M40 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 670 0 1 {name=l157 lab=clamp}
C {lab_pin.sym} 1100 700 0 0 {name=l158 lab=clamp}
C {lab_pin.sym} 1140 730 0 1 {name=l159 lab=vpd}
C {lab_pin.sym} 1140 700 0 1 {name=l160 lab=vss}
T {follower replica, 16 pA} 1060 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M41 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l161 lab=clamp}
C {lab_pin.sym} -20 900 0 0 {name=l162 lab=clamp}
C {lab_pin.sym} 20 930 0 1 {name=l163 lab=vpd}
C {lab_pin.sym} 20 900 0 1 {name=l164 lab=vss}
T {follower replica, 16 pA} -60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 900 0 0 {name=M42 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 870 0 1 {name=l165 lab=clamp}
C {lab_pin.sym} 140 900 0 0 {name=l166 lab=clamp}
C {lab_pin.sym} 180 930 0 1 {name=l167 lab=vpd}
C {lab_pin.sym} 180 900 0 1 {name=l168 lab=vss}
T {follower replica, 16 pA} 100 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 900 0 0 {name=M43 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l169 lab=clamp}
C {lab_pin.sym} 300 900 0 0 {name=l170 lab=clamp}
C {lab_pin.sym} 340 930 0 1 {name=l171 lab=vpd}
C {lab_pin.sym} 340 900 0 1 {name=l172 lab=vss}
T {follower replica, 16 pA} 260 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 900 0 0 {name=M44 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l173 lab=clamp}
C {lab_pin.sym} 460 900 0 0 {name=l174 lab=clamp}
C {lab_pin.sym} 500 930 0 1 {name=l175 lab=vpd}
C {lab_pin.sym} 500 900 0 1 {name=l176 lab=vss}
T {follower replica, 16 pA} 420 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=M45 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l177 lab=clamp}
C {lab_pin.sym} 620 900 0 0 {name=l178 lab=clamp}
C {lab_pin.sym} 660 930 0 1 {name=l179 lab=vpd}
C {lab_pin.sym} 660 900 0 1 {name=l180 lab=vss}
T {follower replica, 16 pA} 580 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M46 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l181 lab=clamp}
C {lab_pin.sym} 780 900 0 0 {name=l182 lab=clamp}
C {lab_pin.sym} 820 930 0 1 {name=l183 lab=vpd}
C {lab_pin.sym} 820 900 0 1 {name=l184 lab=vss}
T {follower replica, 16 pA} 740 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=M47 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l185 lab=clamp}
C {lab_pin.sym} 940 900 0 0 {name=l186 lab=clamp}
C {lab_pin.sym} 980 930 0 1 {name=l187 lab=vpd}
C {lab_pin.sym} 980 900 0 1 {name=l188 lab=vss}
T {follower replica, 16 pA} 900 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 900 0 0 {name=M48 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 870 0 1 {name=l189 lab=clamp}
C {lab_pin.sym} 1100 900 0 0 {name=l190 lab=clamp}
C {lab_pin.sym} 1140 930 0 1 {name=l191 lab=vpd}
C {lab_pin.sym} 1140 900 0 1 {name=l192 lab=vss}
T {follower replica, 16 pA} 1060 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M49 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l193 lab=clamp}
C {lab_pin.sym} -20 1100 0 0 {name=l194 lab=clamp}
C {lab_pin.sym} 20 1130 0 1 {name=l195 lab=vpd}
C {lab_pin.sym} 20 1100 0 1 {name=l196 lab=vss}
T {follower replica, 16 pA} -60 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1100 0 0 {name=M50 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1070 0 1 {name=l197 lab=clamp}
C {lab_pin.sym} 140 1100 0 0 {name=l198 lab=clamp}
C {lab_pin.sym} 180 1130 0 1 {name=l199 lab=vpd}
C {lab_pin.sym} 180 1100 0 1 {name=l200 lab=vss}
T {follower replica, 16 pA} 100 1145 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_assist.sch: slew assist for a follower gate going dark
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=sense}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=vpd}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 0 0 0 {name=p6 lab=gate}
C {iopin.sym} -400 40 0 0 {name=p7 lab=clamp}
T {M1 sinks a share of the 375 pA tail that grows as sense rises above vpd. The two pull-up units source 250 pA,} -400 -720 0 0 0.2 0.2 {}
T {so trip sits at vdd until M1 carries two thirds of the tail, about 25 mV of input error. Only then does} -400 -680 0 0 0.2 0.2 {}
T {trip fall and M22 connect the gate to the clamp line, which stops the pull-down where the follower carries} -400 -640 0 0 0.2 0.2 {}
T {about 15 pA. At balance trip is at the rail and M22 is off, so the input loop does not see the assist.} -400 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=trip}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=common}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {senses the input through sense only} -60 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=M2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 140 -100 0 0 {name=l6 lab=vpd}
C {lab_pin.sym} 180 -70 0 1 {name=l7 lab=common}
C {lab_pin.sym} 180 -100 0 1 {name=l8 lab=vss}
T {matched to M1} 100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 0 {name=M3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l9 lab=common}
C {lab_pin.sym} 300 -100 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 340 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 340 -100 0 1 {name=l12 lab=vss}
T {tail unit, 31 pA} 260 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=M4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l13 lab=common}
C {lab_pin.sym} 460 -100 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 500 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 -100 0 1 {name=l16 lab=vss}
T {tail unit, 31 pA} 420 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -100 0 0 {name=M5 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l17 lab=common}
C {lab_pin.sym} 620 -100 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 660 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 660 -100 0 1 {name=l20 lab=vss}
T {tail unit, 31 pA} 580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M6 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=common}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l24 lab=vss}
T {tail unit, 31 pA} 740 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=M7 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -130 0 1 {name=l25 lab=common}
C {lab_pin.sym} 940 -100 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 980 -70 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 980 -100 0 1 {name=l28 lab=vss}
T {tail unit, 31 pA} 900 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=M8 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -130 0 1 {name=l29 lab=common}
C {lab_pin.sym} 1100 -100 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 1140 -70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1140 -100 0 1 {name=l32 lab=vss}
T {tail unit, 31 pA} 1060 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M9 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l33 lab=common}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=vss}
T {tail unit, 31 pA} -60 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 100 0 0 {name=M10 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 70 0 1 {name=l37 lab=common}
C {lab_pin.sym} 140 100 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 180 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 180 100 0 1 {name=l40 lab=vss}
T {tail unit, 31 pA} 100 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 0 {name=M11 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l41 lab=common}
C {lab_pin.sym} 300 100 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 340 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 340 100 0 1 {name=l44 lab=vss}
T {tail unit, 31 pA} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=M12 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l45 lab=common}
C {lab_pin.sym} 460 100 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 500 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 500 100 0 1 {name=l48 lab=vss}
T {tail unit, 31 pA} 420 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=M13 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l49 lab=common}
C {lab_pin.sym} 620 100 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 660 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 660 100 0 1 {name=l52 lab=vss}
T {tail unit, 31 pA} 580 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M14 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l53 lab=common}
C {lab_pin.sym} 780 100 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 820 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l56 lab=vss}
T {tail unit, 31 pA} 740 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=M15 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=l57 lab=ref}
C {lab_pin.sym} 940 100 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 980 130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 980 100 0 1 {name=l60 lab=vss}
T {reference unit, 31 pA} 900 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=M16 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 70 0 1 {name=l61 lab=ref}
C {lab_pin.sym} 1100 100 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 1140 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1140 100 0 1 {name=l64 lab=vss}
T {reference unit, 31 pA} 1060 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M17 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l65 lab=ref}
C {lab_pin.sym} -20 300 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 20 330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l68 lab=vss}
T {reference unit, 31 pA} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=M18 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 270 0 1 {name=l69 lab=ref}
C {lab_pin.sym} 140 300 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 180 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 180 300 0 1 {name=l72 lab=vss}
T {reference unit, 31 pA} 100 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 300 0 0 {name=M19 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 300 300 0 0 {name=l74 lab=ref}
C {lab_pin.sym} 340 330 0 1 {name=l75 lab=ref}
C {lab_pin.sym} 340 300 0 1 {name=l76 lab=vdd}
T {reference diode, 125 pA} 260 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=M20 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 460 300 0 0 {name=l78 lab=ref}
C {lab_pin.sym} 500 330 0 1 {name=l79 lab=trip}
C {lab_pin.sym} 500 300 0 1 {name=l80 lab=vdd}
T {pull-up unit} 420 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=M21 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l82 lab=ref}
C {lab_pin.sym} 660 330 0 1 {name=l83 lab=trip}
C {lab_pin.sym} 660 300 0 1 {name=l84 lab=vdd}
T {pull-up unit} 580 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l85 lab=gate}
C {lab_pin.sym} 780 300 0 0 {name=l86 lab=trip}
C {lab_pin.sym} 820 330 0 1 {name=l87 lab=clamp}
C {lab_pin.sym} 820 300 0 1 {name=l88 lab=gate}
T {switch in its own well, body on gate} 740 345 0 0 0.2 0.2 {}

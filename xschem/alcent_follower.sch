v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_follower.sch: input follower and 1:5 tail mirror
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=in}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=tail}
T {The diode unit is placed between the output units so that the 1:5 ratio shares one centroid.} -400 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=diode}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=in}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {narrow and long for VGS headroom at ff} -60 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -100 0 0 {name=M2 L=3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 140 -100 0 0 {name=l6 lab=diode}
C {lab_pin.sym} 180 -70 0 1 {name=l7 lab=diode}
C {lab_pin.sym} 180 -100 0 1 {name=l8 lab=vdd}
T {diode unit, 3 um2 halves the gate node} 100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -100 0 0 {name=M3 L=3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -100 0 0 {name=l10 lab=diode}
C {lab_pin.sym} 340 -70 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 340 -100 0 1 {name=l12 lab=vdd}
T {output unit, matched to M2} 260 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -100 0 0 {name=M4 L=3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 460 -100 0 0 {name=l14 lab=diode}
C {lab_pin.sym} 500 -70 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 500 -100 0 1 {name=l16 lab=vdd}
T {output unit, matched to M2} 420 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 0 {name=M5 L=3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l18 lab=diode}
C {lab_pin.sym} 660 -70 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 660 -100 0 1 {name=l20 lab=vdd}
T {output unit, matched to M2} 580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M6 L=3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=diode}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 820 -100 0 1 {name=l24 lab=vdd}
T {output unit, matched to M2} 740 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -100 0 0 {name=M7 L=3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 940 -100 0 0 {name=l26 lab=diode}
C {lab_pin.sym} 980 -70 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 980 -100 0 1 {name=l28 lab=vdd}
T {output unit, matched to M2} 900 -55 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_pair.sch: PMOS self-cascode differential pair
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=tail}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=pos}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -40 0 0 {name=p5 lab=outa}
C {opin.sym} -400 0 0 0 {name=p6 lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=pos}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=mida}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {W*L 200 um2 for pair offset} -60 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M2 L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=midb}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=vdd}
T {matched to M1} 240 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=M3 L=0.6 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=mida}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=pos}
C {lab_pin.sym} 20 80 0 1 {name=l11 lab=outa}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=vdd}
T {W/L 25 times the lower device} -60 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 50 0 0 {name=M4 L=0.6 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l13 lab=midb}
C {lab_pin.sym} 280 50 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 320 80 0 1 {name=l15 lab=outb}
C {lab_pin.sym} 320 50 0 1 {name=l16 lab=vdd}
T {matched to M3} 240 95 0 0 0.2 0.2 {}

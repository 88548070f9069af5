v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_opamp.sch: input loop op-amp, NMOS pair
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -40 0 0 {name=p5 lab=out}
C {ipin.sym} -400 0 0 0 {name=p6 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=mir}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=mir}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {matched to M4} -60 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M4 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=mir}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=out}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=vdd}
T {mirror load, 16 um2 keeps offset near 2 mV} 140 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l9 lab=mir}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 -20 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=vss}
T {matched to M2} -60 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=M2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l13 lab=out}
C {lab_pin.sym} 180 -50 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 220 -20 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 220 -50 0 1 {name=l16 lab=vss}
T {wide pair leaves the tail 0.2 V at ss} 140 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M5 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 80 100 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 120 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l20 lab=vss}
T {1:32 of the bias diode, about 31 pA} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -50 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -80 0 1 {name=l21 lab=out}
C {lab_pin.sym} 400 -20 0 1 {name=l22 lab=vss}
T {about 1 pF, crossing below half the input pole} 340 -5 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_bias.sch: op-amp and buffer tail bias from ibias
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=nbias}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=pbias}
T {The bench current sets every branch and nothing feeds back, so no start-up circuit is needed.} -400 -520 0 0 0.2 0.2 {}
T {The 1:64 copy is made of W=1 L=1 units because the W=1 L=4 units of the diode would take 8200 um2.} -400 -480 0 0 0.2 0.2 {}
T {Short units carry about 2.6 times less current per square (halo implant), so 1320 of them carry 64 nA.} -400 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=1 nf=1 mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=ibias}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=ibias}
N -20 0 -40 0 {lab=ibias}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=ibias}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l4 lab=vss}
T {32 op-amp tail units, 31 pA each} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -200 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
N -200 -230 -200 -250 {lab=nbias}
C {lab_pin.sym} -200 -250 0 1 {name=l5 lab=nbias}
N -200 -170 -200 -150 {lab=ibias}
C {lab_pin.sym} -200 -150 0 1 {name=l6 lab=ibias}
N -220 -200 -240 -200 {lab=vss}
C {lab_pin.sym} -240 -200 0 0 {name=l7 lab=vss}
T {gate link, no DC current} -130 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=1 W=1 nf=1 mult=1320
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -30 320 -50 {lab=pbias}
C {lab_pin.sym} 320 -50 0 1 {name=l8 lab=pbias}
N 280 0 260 0 {lab=ibias}
C {lab_pin.sym} 260 0 0 0 {name=l9 lab=ibias}
N 320 30 320 50 {lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=l10 lab=vss}
N 320 0 340 0 {lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l11 lab=vss}
T {1:64 copy} 370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M3 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -280 320 -300 {lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vdd}
N 280 -250 260 -250 {lab=pbias}
C {lab_pin.sym} 260 -250 0 0 {name=l13 lab=pbias}
N 320 -220 320 -200 {lab=pbias}
C {lab_pin.sym} 320 -200 0 1 {name=l14 lab=pbias}
N 320 -250 340 -250 {lab=vdd}
C {lab_pin.sym} 340 -250 0 1 {name=l15 lab=vdd}
T {diode 64 nA, buffer tail size} 370 -260 0 0 0.2 0.2 {}

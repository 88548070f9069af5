v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_buffer.sch: unity-gain output buffer driving vout
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=out}
C {iopin.sym} -400 0 0 0 {name=p6 lab=pbias}
C {iopin.sym} -400 40 0 0 {name=p7 lab=lift}
T {Pair bodies sit on the tail in their own well. That removes the body effect and leaves the tail 0.4 V of headroom at 1.62 V.} -400 -420 0 0 0.2 0.2 {}
T {The output loop crosses in proportion to the light, so M6 adds a copy of the mirror driver's current, which follows line A.} -400 -380 0 0 0.2 0.2 {}
T {With a 10 nA spot the tail then carries about 150 nA and the buffer's pole stays above the loop's crossing.} -400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -200 0 0 {name=M1[5:0] L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 170 -230 170 -250 {lab=vdd}
C {lab_pin.sym} 170 -250 0 1 {name=l1 lab=vdd}
N 130 -200 110 -200 {lab=pbias}
C {lab_pin.sym} 110 -200 0 0 {name=l2 lab=pbias}
N 170 -170 170 -150 {lab=tail}
C {lab_pin.sym} 170 -150 0 1 {name=l3 lab=tail}
N 170 -200 190 -200 {lab=vdd}
C {lab_pin.sym} 190 -200 0 1 {name=l4 lab=vdd}
T {fixed tail, 6 units of the pbias diode: 48 nA} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 L=0.5 W=160 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=tail}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=tail}
N -20 0 -40 0 {lab=in}
C {lab_pin.sym} -40 0 0 0 {name=l6 lab=in}
N 20 30 20 50 {lab=mid}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=mid}
N 20 0 40 0 {lab=tail}
C {lab_pin.sym} 40 0 0 1 {name=l8 lab=tail}
T {wide pair, weak inversion for gm} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=0.5 W=160 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -30 320 -50 {lab=tail}
C {lab_pin.sym} 320 -50 0 1 {name=l9 lab=tail}
N 280 0 260 0 {lab=inn}
C {lab_pin.sym} 260 0 0 0 {name=l10 lab=inn}
N 320 30 320 50 {lab=out}
C {lab_pin.sym} 320 50 0 1 {name=l11 lab=out}
N 320 0 340 0 {lab=tail}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=tail}
T {matched to M2, gate on inn} 370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 170 20 150 {lab=mid}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=mid}
N -20 200 -40 200 {lab=mid}
C {lab_pin.sym} -40 200 0 0 {name=l14 lab=mid}
N 20 230 20 250 {lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=vss}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 0 1 {name=l16 lab=vss}
T {mirror load} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M5 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 170 320 150 {lab=out}
C {lab_pin.sym} 320 150 0 1 {name=l17 lab=out}
N 280 200 260 200 {lab=mid}
C {lab_pin.sym} 260 200 0 0 {name=l18 lab=mid}
N 320 230 320 250 {lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l19 lab=vss}
N 320 200 340 200 {lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l20 lab=vss}
T {matched to M4} 370 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -230 620 -250 {lab=vdd}
C {lab_pin.sym} 620 -250 0 1 {name=l21 lab=vdd}
N 580 -200 560 -200 {lab=lift}
C {lab_pin.sym} 560 -200 0 0 {name=l22 lab=lift}
N 620 -170 620 -150 {lab=tail}
C {lab_pin.sym} 620 -150 0 1 {name=l23 lab=tail}
N 620 -200 640 -200 {lab=vdd}
C {lab_pin.sym} 640 -200 0 1 {name=l24 lab=vdd}
T {light-scaled tail, matched to the driver load M7 of the aggregator} 660 -210 0 0 0.2 0.2 {}

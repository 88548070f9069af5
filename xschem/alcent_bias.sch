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
T {Each ratio counts units of one size, so it holds over corners. Units are separate
instances and not mult, so that each has its own mismatch draw.} -400 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1[31:0] L=4 W=1 nf=1 mult=1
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
T {ibias diode, 32 units of 1/4:
each op-amp tail is one unit at 31 pA} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -200 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
N -200 -230 -200 -250 {lab=nbias}
C {lab_pin.sym} -200 -250 0 1 {name=l5 lab=nbias}
N -200 -170 -200 -150 {lab=ibias}
C {lab_pin.sym} -200 -150 0 1 {name=l6 lab=ibias}
N -220 -200 -240 -200 {lab=vss}
C {lab_pin.sym} -240 -200 0 0 {name=l7 lab=vss}
T {gate link, no DC current} -130 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2[231:0] L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 -30 520 -50 {lab=pbias}
C {lab_pin.sym} 520 -50 0 1 {name=l8 lab=pbias}
N 480 0 460 0 {lab=ibias}
C {lab_pin.sym} 460 0 0 0 {name=l9 lab=ibias}
N 520 30 520 50 {lab=vss}
C {lab_pin.sym} 520 50 0 1 {name=l10 lab=vss}
N 520 0 540 0 {lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l11 lab=vss}
T {sink, 232 units of the ibias diode: 8 nA.
Its drain sits 0.7 V above the diode's and DIBL adds
10 percent, so the ratio is 232:32 and not 256:32.} 610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=M3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 520 -280 520 -300 {lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=vdd}
N 480 -250 460 -250 {lab=pbias}
C {lab_pin.sym} 460 -250 0 0 {name=l13 lab=pbias}
N 520 -220 520 -200 {lab=pbias}
C {lab_pin.sym} 520 -200 0 1 {name=l14 lab=pbias}
N 520 -250 540 -250 {lab=vdd}
C {lab_pin.sym} 540 -250 0 1 {name=l15 lab=vdd}
T {pbias diode, one PMOS unit of 2/2 at 8 nA.
The buffer tail is 8 units: a 16/2 at 64 nA,
whose headroom the buffer was sized for.} 610 -260 0 0 0.2 0.2 {}

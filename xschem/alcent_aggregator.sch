v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_aggregator.sch: pair current mirror and integrating capacitor
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=outa}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=outb}
T {Each side is a self-cascode. The upper device has 40 times the W/L of the lower one, which holds the lower drain near 70 mV} -400 -420 0 0 0.2 0.2 {}
T {and keeps the ratio within 0.1 percent while outa sits at VGS and outb anywhere from 355 to 445 mV.} -400 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=1 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -230 20 -250 {lab=outa}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=outa}
N -20 -200 -40 -200 {lab=outa}
C {lab_pin.sym} -40 -200 0 0 {name=l2 lab=outa}
N 20 -170 20 -150 {lab=mida}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=mida}
N 20 -200 40 -200 {lab=vss}
C {lab_pin.sym} 40 -200 0 1 {name=l4 lab=vss}
T {diode upper, W/L 40x lower} 70 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=20 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=mida}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=mida}
N -20 0 -40 0 {lab=outa}
C {lab_pin.sym} -40 0 0 0 {name=l6 lab=outa}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l8 lab=vss}
T {diode lower, W*L 240 um2 for offset} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M4 L=1 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -230 420 -250 {lab=outb}
C {lab_pin.sym} 420 -250 0 1 {name=l9 lab=outb}
N 380 -200 360 -200 {lab=outa}
C {lab_pin.sym} 360 -200 0 0 {name=l10 lab=outa}
N 420 -170 420 -150 {lab=midb}
C {lab_pin.sym} 420 -150 0 1 {name=l11 lab=midb}
N 420 -200 440 -200 {lab=vss}
C {lab_pin.sym} 440 -200 0 1 {name=l12 lab=vss}
T {output upper, matched to M2} 470 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=20 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -30 420 -50 {lab=midb}
C {lab_pin.sym} 420 -50 0 1 {name=l13 lab=midb}
N 380 0 360 0 {lab=outa}
C {lab_pin.sym} 360 0 0 0 {name=l14 lab=outa}
N 420 30 420 50 {lab=vss}
C {lab_pin.sym} 420 50 0 1 {name=l15 lab=vss}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l16 lab=vss}
T {output lower, matched to M1} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
N 800 -30 800 -50 {lab=outb}
C {lab_pin.sym} 800 -50 0 1 {name=l17 lab=outb}
N 800 30 800 50 {lab=vss}
C {lab_pin.sym} 800 50 0 1 {name=l18 lab=vss}
T {C_int 2 pF, bottom plate on vss} 870 -10 0 0 0.2 0.2 {}

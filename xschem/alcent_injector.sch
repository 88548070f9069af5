v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_injector.sch: 1 nA test current and idle dump switch
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vpd}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=itest}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=idle}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=inj}
T {Diode and copy are self-cascodes, as in the aggregator, so the copy holds 1 nA with inj at 0.5 V and the diode at its own VGS.} -400 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -230 20 -250 {lab=itest}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=itest}
N -20 -200 -40 -200 {lab=itest}
C {lab_pin.sym} -40 -200 0 0 {name=l2 lab=itest}
N 20 -170 20 -150 {lab=mid}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=mid}
N 20 -200 40 -200 {lab=vss}
C {lab_pin.sym} 40 -200 0 1 {name=l4 lab=vss}
T {diode upper, W/L 40x lower} 70 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=20 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=mid}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=mid}
N -20 0 -40 0 {lab=itest}
C {lab_pin.sym} -40 0 0 0 {name=l6 lab=itest}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l8 lab=vss}
T {diode lower, long for matching} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M4 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -230 420 -250 {lab=inj}
C {lab_pin.sym} 420 -250 0 1 {name=l9 lab=inj}
N 380 -200 360 -200 {lab=itest}
C {lab_pin.sym} 360 -200 0 0 {name=l10 lab=itest}
N 420 -170 420 -150 {lab=copymid}
C {lab_pin.sym} 420 -150 0 1 {name=l11 lab=copymid}
N 420 -200 440 -200 {lab=vss}
C {lab_pin.sym} 440 -200 0 1 {name=l12 lab=vss}
T {copy upper, matched to M2} 470 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=20 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -30 420 -50 {lab=copymid}
C {lab_pin.sym} 420 -50 0 1 {name=l13 lab=copymid}
N 380 0 360 0 {lab=itest}
C {lab_pin.sym} 360 0 0 0 {name=l14 lab=itest}
N 420 30 420 50 {lab=vss}
C {lab_pin.sym} 420 50 0 1 {name=l15 lab=vss}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l16 lab=vss}
T {copy lower, matched to M1 for 1:1} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -480 420 -500 {lab=vpd}
C {lab_pin.sym} 420 -500 0 1 {name=l17 lab=vpd}
N 380 -450 360 -450 {lab=idle}
C {lab_pin.sym} 360 -450 0 0 {name=l18 lab=idle}
N 420 -420 420 -400 {lab=inj}
C {lab_pin.sym} 420 -400 0 1 {name=l19 lab=inj}
N 420 -450 440 -450 {lab=vss}
C {lab_pin.sym} 440 -450 0 1 {name=l20 lab=vss}
T {dump switch, minimum size for least channel charge} 470 -460 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_switch.sch: injection switch into one input
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=sel}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=inj}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=in}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inj}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {minimum width keeps the load on in small} -60 45 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_aggregator.sch: current mirror and integrating capacitor
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=outa}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=drive}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=outb}
C {opin.sym} -400 0 0 0 {name=p6 lab=lift}
C {ipin.sym} -400 40 0 0 {name=p7 lab=nbias}
T {Each side is a self-cascode. The upper device has 40 times the W/L of the lower one, which holds the lower drain near 70 mV.} -400 -880 0 0 0.2 0.2 {}
T {At 70 mV the lower device still feels its drain, and outa sits some 0.3 V above outb, so M8 and M9 hold both upper drains} -400 -840 0 0 0.2 0.2 {}
T {at vcas less a Vgs (about 0.27 V at tt). Without them the ratio was 0.23 percent low and Vout 0.16 mV high at every position.} -400 -800 0 0 0.2 0.2 {}
T {M5 drives the mirror gates from outa, so outa carries only the pair drains and one small gate.} -400 -760 0 0 0.2 0.2 {}
T {When line A falls, outa falls with it and its charge would leave outb through the mirror. The drain of M5 rises by} -400 -720 0 0 0.2 0.2 {}
T {about as much, and C2 returns that charge to outb. C2 is set with the tracking bench on the extracted array at the three corners:} -400 -680 0 0 0.2 0.2 {}
T {27 um gives the least worst wrong-way move of its steps. The drive pin is joined to outa at the top level and opened by the loop bench.} -400 -640 0 0 0.2 0.2 {}
T {lift also biases the light-scaled tail of the buffer. M12 keeps about 1.2 nA in the driver at dim light, where its light-scaled} -400 -600 0 0 0.2 0.2 {}
T {current alone left lift lagging outa by tens of microseconds; it halved the in-place wrong-way move at 100 pA to 1 nA.} -400 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 L=1 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=oa2}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=mida}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {diode upper, W/L 40x lower} -60 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=M1 L=20 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l5 lab=mida}
C {lab_pin.sym} 140 -100 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 180 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l8 lab=vss}
T {diode lower, W*L 240 um2 for offset} 100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 0 {name=M4 L=1 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l9 lab=ob2}
C {lab_pin.sym} 300 -100 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} 340 -70 0 1 {name=l11 lab=midb}
C {lab_pin.sym} 340 -100 0 1 {name=l12 lab=vss}
T {output upper, matched to M2} 260 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=M3 L=20 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l13 lab=midb}
C {lab_pin.sym} 460 -100 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 500 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 -100 0 1 {name=l16 lab=vss}
T {output lower, matched to M1} 420 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -100 0 0 {name=M5 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l17 lab=lift}
C {lab_pin.sym} 620 -100 0 0 {name=l18 lab=drive}
C {lab_pin.sym} 660 -70 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 660 -100 0 1 {name=l20 lab=vss}
T {gate driver, low VT keeps outa below 0.8 V} 580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M6 L=2 W=9.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l24 lab=vss}
T {driver load, about 4x line A} 740 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -100 0 0 {name=M7 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 940 -100 0 0 {name=l26 lab=lift}
C {lab_pin.sym} 980 -70 0 1 {name=l27 lab=lift}
C {lab_pin.sym} 980 -100 0 1 {name=l28 lab=vdd}
T {driver drain load, swings against outa} 900 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -100 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 1120 -130 1120 -150 {lab=outb}
C {lab_pin.sym} 1120 -150 0 1 {name=l29 lab=outb}
N 1120 -70 1120 -50 {lab=vss}
C {lab_pin.sym} 1120 -50 0 1 {name=l30 lab=vss}
T {C_int is C1 and C2, about 1.8 pF} 1060 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 0 70 0 50 {lab=lift}
C {lab_pin.sym} 0 50 0 1 {name=l31 lab=lift}
N 0 130 0 150 {lab=outb}
C {lab_pin.sym} 0 150 0 1 {name=l32 lab=outb}
T {1.5 pF, returns the charge of outa} -60 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 100 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 160 70 160 50 {lab=outa}
C {lab_pin.sym} 160 50 0 1 {name=l33 lab=outa}
N 160 130 160 150 {lab=vss}
C {lab_pin.sym} 160 150 0 1 {name=l34 lab=vss}
T {0.5 pF, holds the gate loop near 55 degrees} 100 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M8 L=0.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l35 lab=outa}
C {lab_pin.sym} -20 -300 0 0 {name=l36 lab=vcas}
C {lab_pin.sym} 20 -270 0 1 {name=l37 lab=oa2}
C {lab_pin.sym} 20 -300 0 1 {name=l38 lab=vss}
T {cascode A, W/L as M2 halved} -60 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=M9 L=0.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l39 lab=outb}
C {lab_pin.sym} 300 -300 0 0 {name=l40 lab=vcas}
C {lab_pin.sym} 340 -270 0 1 {name=l41 lab=ob2}
C {lab_pin.sym} 340 -300 0 1 {name=l42 lab=vss}
T {cascode B, matched to M8} 260 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=M10 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l44 lab=lift}
C {lab_pin.sym} 660 -270 0 1 {name=l45 lab=vcas}
C {lab_pin.sym} 660 -300 0 1 {name=l46 lab=vdd}
T {1:38 of M7, about 0.5 nA} 580 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=M11 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l47 lab=vcas}
C {lab_pin.sym} 780 -300 0 0 {name=l48 lab=vcas}
C {lab_pin.sym} 820 -270 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 820 -300 0 1 {name=l50 lab=vss}
T {cascode bias, vcas about 0.28 V over mirror} 740 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -300 0 0 {name=M12[39:0] L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l51 lab=mirror}
C {lab_pin.sym} 940 -300 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 980 -270 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 980 -300 0 1 {name=l54 lab=vss}
T {driver floor, 40 nbias units of 1/4, about 1.2 nA} 900 -255 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* alcent_divider.sch: position divider, 15 mV a tap
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=lo}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=hi}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=p1}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=p2}
C {iopin.sym} -400 -40 0 0 {name=p6 lab=p3}
C {iopin.sym} -400 0 0 0 {name=p7 lab=p4}
C {iopin.sym} -400 40 0 0 {name=p8 lab=p5}
C {iopin.sym} -400 80 0 0 {name=p9 lab=p6}
C {iopin.sym} -400 120 0 0 {name=p10 lab=p7}
T {Every body is on vss, the substrate under the poly strip.} -400 -1400 0 0 0.2 0.2 {}
T {The end dummies are shorted to lo and hi. Only gates hang on p1 and p7, so each joins its reference through a metal1 strap.} -400 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1160 0 0 {name=RDH W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 0 -1190 0 -1210 {lab=hi}
C {lab_pin.sym} 0 -1210 0 1 {name=l1 lab=hi}
N 0 -1130 0 -1110 {lab=hi}
C {lab_pin.sym} 0 -1110 0 1 {name=l2 lab=hi}
N -20 -1160 -40 -1160 {lab=vss}
C {lab_pin.sym} -40 -1160 0 0 {name=l3 lab=vss}
T {end dummy, same unit as a segment} 70 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1000 0 0 {name=R6 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 0 -1030 0 -1050 {lab=p7}
C {lab_pin.sym} 0 -1050 0 1 {name=l4 lab=p7}
N 0 -970 0 -950 {lab=p6}
C {lab_pin.sym} 0 -950 0 1 {name=l5 lab=p6}
N -20 -1000 -40 -1000 {lab=vss}
C {lab_pin.sym} -40 -1000 0 0 {name=l6 lab=vss}
T {six equal segments, 200 kohm each} 70 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -840 0 0 {name=R5 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 0 -870 0 -890 {lab=p6}
C {lab_pin.sym} 0 -890 0 1 {name=l7 lab=p6}
N 0 -810 0 -790 {lab=p5}
C {lab_pin.sym} 0 -790 0 1 {name=l8 lab=p5}
N -20 -840 -40 -840 {lab=vss}
C {lab_pin.sym} -40 -840 0 0 {name=l9 lab=vss}
T {segment, 200 kohm} 70 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -680 0 0 {name=R4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 0 -710 0 -730 {lab=p5}
C {lab_pin.sym} 0 -730 0 1 {name=l10 lab=p5}
N 0 -650 0 -630 {lab=p4}
C {lab_pin.sym} 0 -630 0 1 {name=l11 lab=p4}
N -20 -680 -40 -680 {lab=vss}
C {lab_pin.sym} -40 -680 0 0 {name=l12 lab=vss}
T {segment, 200 kohm} 70 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -520 0 0 {name=R3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 0 -550 0 -570 {lab=p4}
C {lab_pin.sym} 0 -570 0 1 {name=l13 lab=p4}
N 0 -490 0 -470 {lab=p3}
C {lab_pin.sym} 0 -470 0 1 {name=l14 lab=p3}
N -20 -520 -40 -520 {lab=vss}
C {lab_pin.sym} -40 -520 0 0 {name=l15 lab=vss}
T {segment, 200 kohm} 70 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -360 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 0 -390 0 -410 {lab=p3}
C {lab_pin.sym} 0 -410 0 1 {name=l16 lab=p3}
N 0 -330 0 -310 {lab=p2}
C {lab_pin.sym} 0 -310 0 1 {name=l17 lab=p2}
N -20 -360 -40 -360 {lab=vss}
C {lab_pin.sym} -40 -360 0 0 {name=l18 lab=vss}
T {segment, 200 kohm} 70 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 0 -230 0 -250 {lab=p2}
C {lab_pin.sym} 0 -250 0 1 {name=l19 lab=p2}
N 0 -170 0 -150 {lab=p1}
C {lab_pin.sym} 0 -150 0 1 {name=l20 lab=p1}
N -20 -200 -40 -200 {lab=vss}
C {lab_pin.sym} -40 -200 0 0 {name=l21 lab=vss}
T {segment, 200 kohm} 70 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -40 0 0 {name=RDL W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 0 -70 0 -90 {lab=lo}
C {lab_pin.sym} 0 -90 0 1 {name=l22 lab=lo}
N 0 -10 0 10 {lab=lo}
C {lab_pin.sym} 0 10 0 1 {name=l23 lab=lo}
N -20 -40 -40 -40 {lab=vss}
C {lab_pin.sym} -40 -40 0 0 {name=l24 lab=vss}
T {end dummy, same unit as a segment} 70 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 400 -1160 0 0 {name=RTL W=0.5 L=2 model=res_generic_m1 mult=1}
N 400 -1190 400 -1210 {lab=lo}
C {lab_pin.sym} 400 -1210 0 1 {name=l25 lab=lo}
N 400 -1130 400 -1110 {lab=p1}
C {lab_pin.sym} 400 -1110 0 1 {name=l26 lab=p1}
T {strap in metal1, 4 squares} 470 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 400 -1000 0 0 {name=RTH W=0.5 L=2 model=res_generic_m1 mult=1}
N 400 -1030 400 -1050 {lab=hi}
C {lab_pin.sym} 400 -1050 0 1 {name=l27 lab=hi}
N 400 -970 400 -950 {lab=p7}
C {lab_pin.sym} 400 -950 0 1 {name=l28 lab=p7}
T {strap in metal1, 4 squares} 470 -1010 0 0 0.2 0.2 {}

ALCENT array alone, balance of the pair currents, spot on each input
* ----------------------------------------------------------------------
* array.sp: centroid of the array with the output held and swept
* ----------------------------------------------------------------------

.include spice/alcent_cell.spice
.include spice/alcent_array.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 {vdd}
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Test mode off, the unused test current sunk to ground
xoff sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd 0  bench_test_off
vitest itest 0 0

* Photodiodes, 10 pA dark
i1 in1 0 dc 10p
i2 in2 0 dc 10p
i3 in3 0 dc 10p
i4 in4 0 dc 10p
i5 in5 0 dc 10p
i6 in6 0 dc 10p
i7 in7 0 dc 10p

* Op-amp tail bias, the diode of alcent_bias
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=32 m=32

* Aggregator mirror as in alcent_aggregator, diode on outa and output on
* outb, each side a W = 24 um, L = 1 um device over W = 12 um, L = 20 um
xmda  outa outa mida 0 sky130_fd_pr__nfet_01v8 L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
+ nrd=0.012083 nrs=0.012083 sa=0 sb=0 sd=0 mult=1 m=1
xmdb  mida outa 0 0 sky130_fd_pr__nfet_01v8 L=20 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+ nrd=0.024167 nrs=0.024167 sa=0 sb=0 sd=0 mult=1 m=1
xmoa  fb outa midb 0 sky130_fd_pr__nfet_01v8 L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
+ nrd=0.012083 nrs=0.012083 sa=0 sb=0 sd=0 mult=1 m=1
xmob  midb outa 0 0 sky130_fd_pr__nfet_01v8 L=20 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+ nrd=0.024167 nrs=0.024167 sa=0 sb=0 sd=0 mult=1 m=1

* Output and feedback, one swept node
vfb fb 0 dc 0.4

* Device under test: sense_k on in_k, inj on vpd
* Gate clamp line as the core makes it: follower replicas on vpd fed with
* 0.5 nA from a bench rail. The assists stay off at balance, so the line
* only has to sit where it would.
vclrail clrail 0 dc 1.8
iclamp  clrail clamp dc 0.5n
xmclamp clamp clamp vpd 0 sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=32 m=32

xdut vdd 0 in1 in2 in3 in4 in5 in6 in7
+ in1 in2 in3 in4 in5 in6 in7
+ vpd vref_lo vref_hi fb outa fb ibias vpd
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 clamp  alcent_array

.control
* vfb carries the pair current into outb less the mirror's output current,
* the current that the integrating capacitor would take, so its zero is
* exactly the closed loop's DC point with vout on outb. Every sweep point
* needs gmin stepping, so each sweep spans only the lit tap +-20 mV in 5 mV
* steps; the interpolated zero differs from that of 0.5 mV steps by about
* 1 uV, and a balance outside the span fails the measure and the run.
set vouts = ( )
foreach k 1 2 3 4 5 6 7
  alter i1 dc = 10p
  alter i2 dc = 10p
  alter i3 dc = 10p
  alter i4 dc = 10p
  alter i5 dc = 10p
  alter i6 dc = 10p
  alter i7 dc = 10p
  alter i$k dc = 1n
  let vstart = 0.335 + ($k - 1) * 0.015
  let vstop = vstart + 0.04
  dc vfb $&vstart $&vstop 5m
  meas dc vbalance when i(vfb)=0
  let vbalance_mv = vbalance * 1e3
  echo "vbalance_mv = $&vbalance_mv"
  set vouts = ( $vouts $&vbalance )
end

let ibright = 1e-9
let idark = 10e-12
source benches/measure/centroid.ctl
.endc
.end

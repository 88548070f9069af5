ALCENT gate-assist detector candidates on a slow and a 0.5 mV/us ramp
* ----------------------------------------------------------------------
* detector_ramp.sp: trip point and decision time of detector candidates
* ----------------------------------------------------------------------

* Each candidate is one side of the window: an NMOS pair on sense and vpd
* with PMOS diode loads and a cross-coupled PMOS pair beside them. The
* cross device on the sense side is twice the diode, which puts the trip
* near 15 mV below vpd. The trip is where the two drains cross.
.subckt ramp_detector vdd vss sense vpd tail a b wl=1 ll=1 wi=2 li=2
xma  a    sense tail vss  sky130_fd_pr__nfet_01v8 w={wi} l={li}
xmb  b    vpd   tail vss  sky130_fd_pr__nfet_01v8 w={wi} l={li}
xpa  a    a     vdd  vdd  sky130_fd_pr__pfet_01v8 w={wl} l={ll}
xpb  b    b     vdd  vdd  sky130_fd_pr__pfet_01v8 w={wl} l={ll}
xpc  a    b     vdd  vdd  sky130_fd_pr__pfet_01v8 w={2*wl} l={ll}
xpd  b    a     vdd  vdd  sky130_fd_pr__pfet_01v8 w={wl} l={ll}
.ends ramp_detector

* Supply and references
vdd   vdd 0 {vdd}
vpdb  npd 0 dc 0.50
rpd   npd vpd 1k

* Ramp from 30 mV above vpd to 40 mV below it, then held. The slow ramp
* gives the static trip, the fast one the decision time.
.param rate = 5
vramp nramp 0 pwl(0 0.53 10u 0.53 {10u + 70m / rate} 0.46)
rramp nramp sense 1k

* Candidates
*   small     0.42/0.5 loads, 1/1 pair, 100 pA tail
*   large     2/2 loads, 4/4 pair, 200 pA tail
*   scaled    1/1 loads, 4/4 pair, 1.5 nA tail, five times the 300 pA
*             that a follower still carries when its input crosses the
*             band after a 1 nA dwell
xsmall  vdd 0 sense vpd tsmall  as bs  ramp_detector wl=0.42 ll=0.5 wi=1 li=1
xlarge  vdd 0 sense vpd tlarge  al bl  ramp_detector wl=2 ll=2 wi=4 li=4
xscaled vdd 0 sense vpd tscaled ac bc  ramp_detector wl=1 ll=1 wi=4 li=4
ismall  tsmall  0 100p
ilarge  tlarge  0 200p
iscaled tscaled 0 1.5n

.control
* static trip, 0.005 mV/us
alterparam rate = 5
reset
tran 0.5u 14.1m
meas tran tsmall find time when v(as)=v(bs) cross=1
meas tran vsmall find v(sense) at=tsmall
meas tran tlarge find time when v(al)=v(bl) cross=1
meas tran vlarge find v(sense) at=tlarge
meas tran tscaled find time when v(ac)=v(bc) cross=1
meas tran vscaled find v(sense) at=tscaled
let trip_mv_small  = (vsmall - 0.5) * 1e3
let trip_mv_large  = (vlarge - 0.5) * 1e3
let trip_mv_scaled = (vscaled - 0.5) * 1e3
print trip_mv_small trip_mv_large trip_mv_scaled

* decision on 0.5 mV/us, from the instant the ramp passes the static trip
alterparam rate = 500
reset
tran 0.02u 400u
meas tran fsmall find time when v(as)=v(bs) cross=1
meas tran flarge find time when v(al)=v(bl) cross=1
meas tran fscaled find time when v(ac)=v(bc) cross=1
let decision_us_small  = (fsmall - 10u - (0.53 - tran1.vsmall) / 500) * 1e6
let decision_us_large  = (flarge - 10u - (0.53 - tran1.vlarge) / 500) * 1e6
let decision_us_scaled = (fscaled - 10u - (0.53 - tran1.vscaled) / 500) * 1e6
print decision_us_small decision_us_large decision_us_scaled
.endc

.end

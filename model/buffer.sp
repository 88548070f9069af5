ALCENT model parameters, output buffer
* ----------------------------------------------------------------------
* buffer.sp: offset and input capacitance at unity gain, transconductance
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
iib 0 ibias dc 1n
xbias vdd 0 ibias nbias pbias alcent_bias

* The light-scaled tail as with one input lit: the aggregator's driver
* load carries about 10 nA
ilift lift 0 dc 10n
xlift lift lift vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Unity gain with the bench load
vin in 0 dc @P4@ ac 1
xfollow vdd 0 in out out pbias lift alcent_buffer
cload out 0 5p

* Open loop, output held, inn swept by vd about inp
vinp inp 0 @P4@
vd vd 0 0
einn inn inp vd 0 1
vhold hold 0 @P4@
xopen vdd 0 inp inn openout pbias lift alcent_buffer
vmout openout hold 0

.control
op
let buffer_offset_mv = (v(out) - v(in)) * 1e3
print buffer_offset_mv
ac lin 1 10k 10k
let c_buffer_in = -imag(i(vin)) / (2 * pi * 10k)
print c_buffer_in
dc vd -0.3 0.3 2m
wrdata buffer.txt i(vmout)
.endc
.end

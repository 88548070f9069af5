ALCENT test-mode sweep, sequencer injecting into each input in turn
* ----------------------------------------------------------------------
* test_sweep.sp: injected centroid at every position, sequencer in loop
* ----------------------------------------------------------------------
* Vout alone cannot show a select that never closes at position 4, where
* the mean of the other six positions is p4 itself. The supply current
* does: an injected 1 nA costs about 1 nA in the follower's mirror diode
* and 5 nA in the pair tail, so each position's current is compared with
* the idle dwell that ends the run.

.include spice/alcent.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 {vdd}
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Dark photodiodes
i1 in1 0 dc 10p
i2 in2 0 dc 10p
i3 in3 0 dc 10p
i4 in4 0 dc 10p
i5 in5 0 dc 10p
i6 in6 0 dc 10p
i7 in7 0 dc 10p
cpd1 in1 0 0.5p
cpd2 in2 0 0.5p
cpd3 in3 0 0.5p
cpd4 in4 0 0.5p
cpd5 in5 0 0.5p
cpd6 in6 0 0.5p
cpd7 in7 0 0.5p

* ======================================================================
* Tester reset and strobe
* ======================================================================
* Reset is released at 1 ms and strobe rises at 2, 12, ... 72 ms, and the
* run ends after a full idle dwell at 82 ms. PWL is
* used because ngspice 45 steps over some corners of a periodic PULSE
* this far into the run, which moves those edges by about a microsecond.

vrst  rst_src    0 pwl(0 0 1m 0 1.00001m {vdd})
vstb  strobe_src 0 pwl(0 0
+ 2m  0 2.00001m  {vdd} 7m  {vdd} 7.00001m  0
+ 12m 0 12.00001m {vdd} 17m {vdd} 17.00001m 0
+ 22m 0 22.00001m {vdd} 27m {vdd} 27.00001m 0
+ 32m 0 32.00001m {vdd} 37m {vdd} 37.00001m 0
+ 42m 0 42.00001m {vdd} 47m {vdd} 47.00001m 0
+ 52m 0 52.00001m {vdd} 57m {vdd} 57.00001m 0
+ 62m 0 62.00001m {vdd} 67m {vdd} 67.00001m 0
+ 72m 0 72.00001m {vdd})
rrst  rst_src    rst_n  1k
rstb  strobe_src strobe 1k

* ======================================================================
* Sequencer in Icarus, selects buffered by kit cells
* ======================================================================
* Equal thresholds leave no unknown band, because a 0-x-1 strobe edge
* would advance the sequencer twice. signoff supplies the netlist of the
* kit buffer, as it does for the leaf cells.

.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_rail   dac_bridge(out_low=0 out_high={vdd} t_rise=300p t_fall=300p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/alcent_sequencer_cosim.vvp"]

acontrol [rst_n strobe] [rst_d strobe_d]  to_logic
aseq     [rst_d strobe_d]
+        [idle_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d]  sequencer
adrive   [idle_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d]
+        [idle_a sel7_a sel6_a sel5_a sel4_a sel3_a sel2_a sel1_a]  to_rail

xbidle idle_a 0 0 vdd vdd idle  sky130_fd_sc_hd__buf_2
xbsel1 sel1_a 0 0 vdd vdd sel1  sky130_fd_sc_hd__buf_2
xbsel2 sel2_a 0 0 vdd vdd sel2  sky130_fd_sc_hd__buf_2
xbsel3 sel3_a 0 0 vdd vdd sel3  sky130_fd_sc_hd__buf_2
xbsel4 sel4_a 0 0 vdd vdd sel4  sky130_fd_sc_hd__buf_2
xbsel5 sel5_a 0 0 vdd vdd sel5  sky130_fd_sc_hd__buf_2
xbsel6 sel6_a 0 0 vdd vdd sel6  sky130_fd_sc_hd__buf_2
xbsel7 sel7_a 0 0 vdd vdd sel7  sky130_fd_sc_hd__buf_2

* Device under test and its load
xdut vdd 0 in1 in2 in3 in4 in5 in6 in7 vout vref_lo vref_hi vpd ibias itest
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle  alcent
cload vout 0 5p

.control
set num_threads=1
save v(vdd) i(vdd) v(vout) v(idle) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(strobe) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
tran 20u 82m 0 20u
rusage time
set wr_singlescale
set wr_vecnames
wrdata test_sweep_wave.txt v(vout) v(strobe)

let psum = 0.355 + 0.370 + 0.385 + 0.400 + 0.415 + 0.430 + 0.445
let idark = 10e-12
let iinject = 1e-9
let misses = 0

* One select at a time, idle outside the sweep
let tfirst = 2e-3
let tdwell = 10e-3
let tstop = 82e-3
source benches/measure/selects.ctl

* Vout at the end of each dwell against the weighted mean of positions
foreach k 1 2 3 4 5 6 7
  let tread = tfirst + $k * tdwell - 20e-6
  let vo = -1
  meas tran vo find v(vout) at=$&tread
  if vo < 0
    echo "test_sweep: no reading of vout at position $k"
    let misses = misses + 1
    let vo = 1e3
  end
  let pk = 0.355 + ($k - 1) * 0.015
  let ideal = (idark * psum + iinject * pk) / (7 * idark + iinject)
  let err = abs(vo - ideal) * 1e3
  let vo_mv = vo * 1e3
  let ideal_mv = ideal * 1e3
  echo "vout_mv = $&vo_mv"
  echo "ideal_mv = $&ideal_mv"
  echo "error_mv = $&err"
end

* Supply current rise at each position over the idle dwell
source benches/measure/supply_rise.ctl
echo "idd_rise_min_na = $&rise_min"

* Largest kick of a select edge on an input that stays dark
source benches/measure/select_kick.ctl
echo "select_kick_mv = $&kick"

* A missed reading or a wrong select fails the sweep outright
echo "select_faults = $&faults"
if faults > 0 or misses > 0
  echo "error_mv = 1e6"
end
.endc
.end

ALCENT input loop stability, each input at 10 pA, 1 nA and 10 nA
* ----------------------------------------------------------------------
* input_loop.sp: phase margin of each active-input loop
* ----------------------------------------------------------------------
* Each loop is broken between in_k and the op-amp input sense_k by a
* series voltage probe and a shunt current probe. The two injections give
* Tv and Ti, and T = (Tv Ti - 1) / (Tv + Ti + 2), so the loading of either
* side does not bias the result.

.include spice/alcent.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 {vdd}
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Test mode off
xoff sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd 0  bench_test_off

* Photodiodes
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

* Loop probes, all idle until selected
vinj1 sense1 in1 dc 0 ac 0
vinj2 sense2 in2 dc 0 ac 0
vinj3 sense3 in3 dc 0 ac 0
vinj4 sense4 in4 dc 0 ac 0
vinj5 sense5 in5 dc 0 ac 0
vinj6 sense6 in6 dc 0 ac 0
vinj7 sense7 in7 dc 0 ac 0
iinj1 0 sense1 dc 0 ac 0
iinj2 0 sense2 dc 0 ac 0
iinj3 0 sense3 dc 0 ac 0
iinj4 0 sense4 dc 0 ac 0
iinj5 0 sense5 dc 0 ac 0
iinj6 0 sense6 dc 0 ac 0
iinj7 0 sense7 dc 0 ac 0

* Device under test, output loop closed
xdut vdd 0 in1 in2 in3 in4 in5 in6 in7
+ sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ vout vout vout vref_lo vref_hi vpd ibias itest
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle outa outa  alcent_core
cload vout 0 5p

.control
set wr_singlescale
set wr_vecnames

foreach k 1 2 3 4 5 6 7
  foreach level 10p 1n 10n
    alter i$k dc = $level
    op

    * Voltage injection
    alter vinj$k acmag = 1
    alter iinj$k acmag = 0
    ac dec 20 10m 10meg
    set pv = $curplot
    let tv = -v(in$k) / v(sense$k)

    * Current injection
    alter vinj$k acmag = 0
    alter iinj$k acmag = 1
    ac dec 20 10m 10meg
    let iy = i(vinj$k)
    let ti = iy / (1 - iy)

    * Loop gain and crossing
    source benches/measure/loop_gain.ctl
    if pm < -999
      echo "input_loop: no unity crossing at input $k, $level"
    end
    if $level = 10n
      echo "pm_10na_deg = $&pm"
    else
      echo "pm_deg = $&pm"
    end
    if $level = 10n
      echo "fc_10na_hz = $&fc"
    else
      echo "fc_hz = $&fc"
    end
    if $level = 10n
      echo "gain_1hz_10na_db = $&g1"
    else
      echo "gain_1hz_db = $&g1"
    end

    * Loop gain curve of the middle input for the datasheet
    if $k = 4
      wrdata input_loop_4_{$level}.txt tdb tph
    end

    alter iinj$k acmag = 0
    alter i$k dc = 10p
  end
end
.endc
.end

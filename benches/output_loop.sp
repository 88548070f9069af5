ALCENT output loop stability, spot on 1, 4, 7, all dark and 10 nA on 4
* ----------------------------------------------------------------------
* output_loop.sp: margins of the Vout, buffer and mirror gate loops
* ----------------------------------------------------------------------
* The outer loop is broken between the buffer output vout and the pair
* gates fb, the buffer's own loop between vout and its inverting input
* inn, the mirror gate loop between outa and the driver input drive. Each
* is measured with the others closed. Spot 0 is the all-dark case, spot 44
* a 10 nA spot on input 4.
* The seven gates load vout about as much as the 5 pF, so a voltage probe
* alone would misread the loop. Both injections are used, and
* T = (Tv Ti - 1) / (Tv + Ti + 2).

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

* Loop probes, outer, buffer and mirror gate loops
vinj  fb  vout dc 0 ac 0
iinj  0   fb   dc 0 ac 0
vbinj inn vout dc 0 ac 0
ibinj 0   inn  dc 0 ac 0
vminj drive outa dc 0 ac 0
iminj 0   drive dc 0 ac 0

* Device under test, input loops closed
xdut vdd 0 in1 in2 in3 in4 in5 in6 in7
+ in1 in2 in3 in4 in5 in6 in7
+ vout fb inn vref_lo vref_hi vpd ibias itest
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle outa drive  alcent_core
cload vout 0 5p

.control
set wr_singlescale
set wr_vecnames

* Loop gain curves with the spot on 4 go to the datasheet
foreach spot 1 4 7 0 44
  if $spot = 44
    alter i4 dc = 10n
  end
  if $spot > 0
    if $spot < 8
      alter i$spot dc = 1n
    end
  end
  op

  * Outer loop, voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 50 1 100meg
  set pv = $curplot
  let tv = -v(vout) / v(fb)

  * Outer loop, current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 1 100meg
  let iy = i(vinj)
  let ti = iy / (1 - iy)
  alter iinj acmag = 0

  * Outer loop gain and crossing
  source benches/measure/loop_gain.ctl
  if pm < -999
    echo "output_loop: no unity crossing, spot $spot"
  end
  if $spot = 44
    echo "pm_10na_deg = $&pm"
  else
    echo "pm_deg = $&pm"
  end
  if $spot = 44
    echo "fc_10na_hz = $&fc"
  else
    echo "fc_hz = $&fc"
  end
  if $spot = 4
    wrdata output_loop_4.txt tdb tph
  end

  * Buffer loop, voltage injection
  alter vbinj acmag = 1
  alter ibinj acmag = 0
  ac dec 50 1 100meg
  set pv = $curplot
  let tv = -v(vout) / v(inn)

  * Buffer loop, current injection
  alter vbinj acmag = 0
  alter ibinj acmag = 1
  ac dec 50 1 100meg
  let iy = i(vbinj)
  let ti = iy / (1 - iy)
  alter ibinj acmag = 0

  * Buffer loop gain, read at its falling crossing
  source benches/measure/loop_gain.ctl
  if pm < -999
    echo "output_loop: no falling crossing of the buffer loop, spot $spot"
  end
  if $spot = 44
    echo "buffer_pm_10na_deg = $&pm"
  else
    echo "buffer_pm_deg = $&pm"
  end
  if $spot = 44
    echo "buffer_fc_10na_hz = $&fc"
  else
    echo "buffer_fc_hz = $&fc"
  end
  if $spot = 44
    echo "buffer_fr_10na_hz = $&fr"
  else
    echo "buffer_fr_hz = $&fr"
  end
  if $spot = 4
    wrdata buffer_loop_4.txt tdb tph
  end

  * Mirror gate loop, voltage injection
  alter vminj acmag = 1
  alter iminj acmag = 0
  ac dec 50 1 100meg
  set pv = $curplot
  let tv = -v(outa) / v(drive)

  * Mirror gate loop, current injection
  alter vminj acmag = 0
  alter iminj acmag = 1
  ac dec 50 1 100meg
  let iy = i(vminj)
  let ti = iy / (1 - iy)
  alter iminj acmag = 0

  * Mirror gate loop gain, read at its falling crossing
  source benches/measure/loop_gain.ctl
  if pm < -999
    echo "output_loop: no falling crossing of the mirror gate loop, spot $spot"
  end
  if $spot = 44
    echo "mirror_pm_10na_deg = $&pm"
  else
    echo "mirror_pm_deg = $&pm"
  end
  if $spot = 44
    echo "mirror_fc_10na_hz = $&fc"
  else
    echo "mirror_fc_hz = $&fc"
  end

  if $spot = 44
    alter i4 dc = 10p
  end
  if $spot > 0
    if $spot < 8
      alter i$spot dc = 10p
    end
  end
end
.endc
.end

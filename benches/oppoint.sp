ALCENT operating point, node headroom and input junction current
* ----------------------------------------------------------------------
* oppoint.sp: section 5 headroom at the spot on 1 and on 7
* ----------------------------------------------------------------------

.include spice/alcent.spice
.include benches/fixture.spice

* Supply and references
vdd   vdd 0 {vdd}
xref  vref_lo vref_hi vpd ibias itest 0  bench_references

* Test mode off
xoff sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle vdd 0  bench_test_off

* Photodiodes, 10 pA dark, 0.5 pF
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

* Device under test and its load
xdut vdd 0 in1 in2 in3 in4 in5 in6 in7 vout vref_lo vref_hi vpd ibias itest
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 idle  alcent
cload vout 0 5p

.control
* Spot on input 1, then on input 7, so that both end cells are seen bright
* and dark. Each margin is the voltage across the device that must stay
* saturated, to be compared with 0.12 V.
foreach spot 1 7
  alter i1 dc = 10p
  alter i7 dc = 10p
  alter i$spot dc = 1n
  op
  foreach k 1 7
    let pair_tail = v(vdd) - v(xdut.xcore.xarray.x{$k}.tail)
    let mf_drain = v(xdut.xcore.xarray.x{$k}.xfol.diode) - v(in$k)
    let amp_load = v(vdd) - v(xdut.xcore.xarray.x{$k}.gate)
    let amp_out = v(xdut.xcore.xarray.x{$k}.gate) - v(xdut.xcore.xarray.x{$k}.xamp.tail)
    let amp_tail = v(xdut.xcore.xarray.x{$k}.xamp.tail)
    let input_offset = (v(in$k) - v(vpd)) * 1e3
    echo "spot{$spot}_cell{$k}_pair_tail_v = $&pair_tail"
    echo "spot{$spot}_cell{$k}_mf_drain_v = $&mf_drain"
    echo "spot{$spot}_cell{$k}_amp_load_v = $&amp_load"
    echo "spot{$spot}_cell{$k}_amp_out_v = $&amp_out"
    echo "spot{$spot}_cell{$k}_amp_tail_v = $&amp_tail"
    echo "spot{$spot}_cell{$k}_input_offset_mv = $&input_offset"
  end

  * Junction current at each input: follower source and switch source.
  * The device names are those of the schematic netlist.
  foreach k 1 2 3 4 5 6 7
    let junction = @m.xdut.xcore.xarray.x{$k}.xfol.xm1.msky130_fd_pr__nfet_01v8[ibs]
    let junction = junction + @m.xdut.xcore.xarray.x{$k}.xsw.xm1.msky130_fd_pr__nfet_01v8[ibs]
    let junction_fa = abs(junction) * 1e15
    echo "spot{$spot}_cell{$k}_junction_fa = $&junction_fa"
  end
  let buffer_tail = v(vdd) - v(xdut.xcore.xbuf.tail)
  let outb = v(xdut.xcore.outb)
  let outa = v(xdut.outa)
  let vout = v(vout)
  let idd = -i(vdd) * 1e9
  echo "spot{$spot}_buffer_tail_v = $&buffer_tail"
  echo "spot{$spot}_outa_v = $&outa"
  echo "spot{$spot}_outb_v = $&outb"
  echo "spot{$spot}_vout_v = $&vout"
  echo "spot{$spot}_idd_na = $&idd"
end
.endc
.end

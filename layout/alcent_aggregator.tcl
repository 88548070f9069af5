# ----------------------------------------------------------------------
# alcent_aggregator.tcl: drawn aggregation mirror, driver and capacitors
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] alcent_lib.tcl]

# ----------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------

# Globals carry the aggregator_ prefix, because the macro script sources
# every block into one interpreter.
set aggregator_width 57.5

# Lower finger widths, M1 on side A and M3 on side B
array set aggregator_lower_width {A 3.0 B 3.0}

# Mirror rows from the bottom. A substrate strip at each tap puts every
# active row next to exactly one strip.
set aggregator_rows {D tap A B tap B A tap A B tap B A tap D}

# Columns and mirror tracks (gate on metal2, the others on metal3)
array set aggregator_x {
    nbias   0.8    floor   12.6   bias    12.0   gate    26.1
    lower   38.0   upper   51.0   cascode 54.0
    mida    48.9   midb    50.4   oa2     51.7   ob2     52.6
    outb    55.0   vcas    55.85  outa    56.7
    driver  51.0   jumper  49.6   diode   2.5    source  9.0
    strap   20.0   lift    22.0   vdd     29.5   vss     31.5
}

# Heights in the south part
array set aggregator_y {
    row0    3.3    floor   2.2    load    24.4   bias    26.9
}

# MIM placements: side, lower left corner of the metal3 plate, and flip,
# which puts the bottom plate contact on the west side
array set aggregator_mims {
    xc3  {16  29.5  2.3   1}
    xc1  {12  30.2  20.0  0}
    xc2  {27  0.2   15.5  0}
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Vertical extent of a track, widened by every point that joins it
proc aggregator_reach {net y} {
    global aggregator_span
    if {[info exists aggregator_span($net)]} {
        lassign $aggregator_span($net) low high
        set aggregator_span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set aggregator_span($net) [list $y $y]
    }
}

# Rows and strips of the mirror from the bottom, as a list of kind and
# centre (row) or bottom (strip). Every row takes the pitch of the widest
# lower finger, so the block grows with it.
proc aggregator_stack {} {
    global aggregator_rows aggregator_lower_width aggregator_y
    set widest [expr {max(3.0, $aggregator_lower_width(A), $aggregator_lower_width(B))}]
    set above  [expr {max($widest / 2.0 + 0.32, 2.0)}]
    set below  [expr {$widest / 2.0 + 0.155}]
    set pitch  [expr {$above + $below + 0.345}]
    set stack {}
    set y $aggregator_y(row0)
    set previous ""
    foreach kind $aggregator_rows {
        if {$kind eq "tap"} {
            set strip [expr {$y + $above + 0.2}]
            lappend stack tap $strip
            set y [expr {$strip + 0.9 + $below}]
        } else {
            if {$previous ne "" && $previous ne "tap"} {
                set y [expr {$y + $pitch}]
            }
            lappend stack $kind $y
        }
        set previous $kind
    }
    return $stack
}

# Heights above the mirror, from its top row: the vcas line, the driver
# with drive, outa and outb 1.1 um apart like the buses, and the block's
# height on the 0.5 um grid
proc aggregator_plan {} {
    global aggregator_y aggregator_height aggregator_rails
    set top_row [lindex [aggregator_stack] end]
    set lowest  [expr {$top_row + 3.125}]
    set aggregator_height [expr {ceil(($lowest + 3.3) / 0.5) * 0.5}]
    set drive [expr {$aggregator_height - 3.3}]
    array set aggregator_y [list \
        vcas  [expr {$drive - 1.6}] \
        drive $drive \
        outa  [expr {$drive + 1.1}] \
        outb  [expr {$drive + 2.2}] \
        well  [expr {$drive - 2.9}]]

    # metal1 rails: name, centre, width
    set aggregator_rails [list \
        vss 0.5 1.0 \
        vdd [expr {$aggregator_height - 0.7}] 1.4]
}

# ----------------------------------------------------------------------
# Mirror: lower fingers W=3 L=20, upper fingers 2 x W=3 L=1 and cascode
# fingers W=3 L=0.5, a row each, rows D A B B A A B B A D
# ----------------------------------------------------------------------

proc aggregator_mirror {} {
    global aggregator_x aggregator_lower_width aggregator_strips
    set xl $aggregator_x(lower)
    set xu $aggregator_x(upper)
    set xc $aggregator_x(cascode)
    array set mid_net {A mida B midb}
    array set o2_net  {A oa2 B ob2}
    array set out_net {A outa B outb}

    set lower_drain   [strip_x $xl 20 1]
    set cascode_left  [strip_x $xc 0.5 -1]
    set cascode_right [strip_x $xc 0.5 1]
    set tap_west [expr {$xl - 11.2}]
    set tap_east [expr {$xl + 10.6}]
    set jog_x [expr {$xl + 9.6}]

    set k 0
    foreach {kind y} [aggregator_stack] {
        if {$kind eq "tap"} {
            ptap $tap_west $y [expr {$cascode_right + 0.455}] [expr {$y + 0.6}]
            lappend aggregator_strips [expr {$y + 0.3}]
            continue
        }
        set width [expr {$kind eq "D" ? 3.0 : $aggregator_lower_width($kind)}]
        device xlower$k nfet_01v8 $width 20 $xl $y
        device xupper$k nfet_01v8 3 1 $xu $y 0 2
        device xcascode$k nfet_01v8 3 0.5 $xc $y
        set bottom [expr {$y - $width / 2.0 - 0.155}]
        set top    [diff_top nfet $width $y]
        set upper_gate [gate_y nfet 3 $y]

        # lower source to the west strip
        rect metal1 [expr {$xl - 10.6}] $bottom [expr {$xl - 10.03}] $top

        if {$kind eq "D"} {
            # dummy: every terminal on vss through the middle strip
            tie_dummy nfet $width 20 $xl $y
            rect metal1 [expr {$lower_drain - 0.115}] [expr {[diff_top nfet 3 $y] - 0.22}] \
                [expr {$cascode_right + 0.115}] [expr {$upper_gate + 0.115}]
            incr k
            continue
        }

        # mid: lower drain and both outer strips of the upper device
        set mid_y [expr {$y - 1.2}]
        foreach x [list $lower_drain [expr {$xu - 1.29}] [expr {$xu + 1.29}]] {
            via1 $x $mid_y
        }
        hwire metal2 $lower_drain [expr {$xu + 1.29}] $mid_y 0.3
        via2 $aggregator_x($mid_net($kind)) $mid_y
        aggregator_reach $mid_net($kind) $mid_y

        # upper drain to the cascode source
        set o2_y [expr {$y - 0.35}]
        via1 $xu $o2_y
        via1 $cascode_left $o2_y
        hwire metal2 $xu $cascode_left $o2_y 0.3
        via2 $aggregator_x($o2_net($kind)) $o2_y
        aggregator_reach $o2_net($kind) $o2_y

        # cascode drain to outa or outb
        set out_y [expr {$y + 0.5}]
        set out_x $aggregator_x($out_net($kind))
        via1 $cascode_right $out_y
        hwire metal2 $cascode_right $out_x $out_y 0.3
        via2 $out_x $out_y
        aggregator_reach $out_net($kind) $out_y

        # Gates of the lower and upper fingers to the gate track. The
        # upper via sits 0.18 um above its gate strip, clear of the strips
        # beside it, and the lane jogs where a wider lower finger lifts
        # its own via.
        set upper_lane [expr {$upper_gate + 0.18}]
        set lower_lane [expr {max([gate_y nfet $width $y], $upper_lane)}]
        rect metal1 [expr {$xu - 1.125}] [expr {$upper_gate - 0.115}] \
            [expr {$xu + 1.125}] [expr {$upper_gate + 0.115}]
        via1 $jog_x $lower_lane
        via1 $xu $upper_lane
        hwire metal2 $aggregator_x(gate) $jog_x $lower_lane 0.3
        vwire metal2 $jog_x $lower_lane $upper_lane 0.3
        hwire metal2 $jog_x $xu $upper_lane 0.3
        aggregator_reach gate $lower_lane
        aggregator_reach jumper $upper_lane

        # cascode gate to vcas
        via1 $xc $upper_lane
        hwire metal2 $xc $aggregator_x(vcas) $upper_lane 0.3
        via2 $aggregator_x(vcas) $upper_lane
        aggregator_reach vcas $upper_lane
        incr k
    }

    # vertical substrate strips on both sides of the lower fingers
    ptap $tap_west 0.2 [expr {$tap_west + 0.6}] $top
    ptap $tap_east 0.2 [expr {$tap_east + 0.6}] $top
}

# ----------------------------------------------------------------------
# Driver floor M12: 40 units W=1 L=4 as eight rows of five fingers,
# sources on a substrate rail under each row
# ----------------------------------------------------------------------

proc aggregator_floor {} {
    global aggregator_x aggregator_y
    set x $aggregator_x(floor)
    set fingers 5
    set finger_pitch 4.29
    set span [expr {$fingers * $finger_pitch / 2.0}]
    set east [expr {$x + $span + 1.075}]

    for {set r 0} {$r < 8} {incr r} {
        set y [expr {$aggregator_y(floor) + 2.7 * $r}]
        device xfloor$r nfet_01v8 1 4 $x $y 0 $fingers
        set drains {}
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [expr {$x + ($k - $fingers / 2.0) * $finger_pitch}]
            if {$k % 2 == 0} {
                rect metal1 [expr {$sx - 0.115}] [expr {$y - 1.45}] [expr {$sx + 0.115}] [expr {$y - 0.5}]
            } else {
                via1 $sx [expr {$y - 0.15}]
                lappend drains $sx
            }
        }
        ptap 1.4 [expr {$y - 1.6}] $east [expr {$y - 1.0}]

        # drains on to the gate track
        hwire metal2 [lindex $drains 0] $aggregator_x(gate) [expr {$y - 0.15}] 0.3
        aggregator_reach gate [expr {$y - 0.15}]

        # gates on a bar out to the nbias track
        rect metal1 [expr {$aggregator_x(nbias) - 0.2}] [expr {$y + 0.505}] \
            [expr {$x + $span - 0.165}] [expr {$y + 0.85}]
        via1 $aggregator_x(nbias) [expr {$y + 0.68}]
        set gate_top [expr {$y + 0.68}]
    }
    ptap [expr {$east - 0.6}] 0.2 $east [expr {$aggregator_y(load) - 1.6}]
    vwire metal2 $aggregator_x(nbias) 0.3 $gate_top 0.4
}

# ----------------------------------------------------------------------
# Driver load M6 (W=9.6 L=2) and cascode bias M11 (W=10 L=1, low VT),
# both turned, joined on the mirror net between them
# ----------------------------------------------------------------------

proc aggregator_bias {} {
    global aggregator_x aggregator_y
    set x   $aggregator_x(bias)
    set y6  $aggregator_y(load)
    set y11 $aggregator_y(bias)
    device xload nfet_01v8 9.6 2 $x $y6 90
    device xbias nfet_01v8_lvt 10 1 $x $y11 90

    # M6 source down to its substrate rail
    ptap [expr {$x - 5.2}] [expr {$y6 - 2.2}] [expr {$aggregator_x(floor) + 11.8}] [expr {$y6 - 1.6}]
    rect metal1 [expr {$x - 4.9}] [expr {$y6 - 1.8}] [expr {$x + 4.5}] [expr {$y6 - 1.03}]

    # mirror: M6 drain and gate, M11 source
    rect metal1 [expr {$x - 4.8}] [expr {$y6 + 1.03}] [expr {$x + 4.5}] [expr {$y11 - 0.53}]
    rect metal1 [expr {$x + 4.3}] [expr {$y6 + 0.5}] [expr {$x + 5.035}] [expr {$y6 + 1.26}]
    via1 [expr {$x + 3.5}] [expr {$y6 + 1.5}]
    hwire metal2 [expr {$x + 3.5}] $aggregator_x(gate) [expr {$y6 + 1.5}] 0.3
    aggregator_reach gate [expr {$y6 + 1.5}]

    # vcas: M11 drain and gate, up to the vcas line
    rect metal1 [expr {$x + 4.6}] $y11 [expr {$x + 5.235}] [expr {$y11 + 0.76}]
    via1 [expr {$x - 4.0}] [expr {$y11 + 0.645}]
    vwire metal2 [expr {$x - 4.0}] [expr {$y11 + 0.645}] $aggregator_y(vcas) 0.3
}

# ----------------------------------------------------------------------
# Gate driver M5 (W=4 L=1, low VT), turned, beside the east pins
# ----------------------------------------------------------------------

# Returns the height of the lift line, which is the M5 drain strip
proc aggregator_driver {} {
    global aggregator_x aggregator_y aggregator_width aggregator_span
    set x $aggregator_x(driver)
    set y $aggregator_y(drive)
    device xdriver nfet_01v8_lvt 4 1 $x $y 90
    set mirror_strip [expr {$y + 0.645}]
    set lift_strip   [expr {$y - 0.645}]

    # drive from the east edge to the gate contact at the right
    rect metal1 [expr {$x + 2.005}] [expr {$y - 0.2}] [expr {$x + 2.5}] [expr {$y + 0.2}]
    via1 [expr {$x + 2.3}] $y
    hwire metal2 [expr {$x + 2.3}] [expr {$aggregator_width - 0.15}] $y 0.3

    # M5 source down a metal3 jumper to the gate lane of the top row, so that
    # no mirror line crosses the vcas and lift lines
    set lane [lindex $aggregator_span(jumper) 1]
    via12 $aggregator_x(jumper) $mirror_strip
    vwire metal3 $aggregator_x(jumper) $lane $mirror_strip 0.4
    via2 $aggregator_x(jumper) $lane

    via1 [expr {$x - 1.9}] $lift_strip
    return $lift_strip
}

# ----------------------------------------------------------------------
# Loads in the n-well under the vdd rail: M7 (W=4 L=1) diode on lift,
# turned with its gate at the bottom, and M10 (W=0.42 L=4) from vdd to
# vcas with its gate on lift
# ----------------------------------------------------------------------

proc aggregator_loads {lift_y} {
    global aggregator_x aggregator_y aggregator_height
    set rail_bottom [expr {$aggregator_height - 1.4}]

    # M7: source up to the rail, drain on lift and joined to the gate
    set x $aggregator_x(diode)
    set y [expr {$aggregator_y(drive) - 0.5}]
    device xdiode pfet_01v8 4 1 $x $y 180
    set source [expr {$x - 0.645}]
    set drain  [expr {$x + 0.645}]
    set gate   [gate_y_down pfet 4 $y]
    rect metal1 [expr {$source - 0.115}] [expr {$rail_bottom - 0.4}] \
        [expr {$source + 0.115}] [expr {$rail_bottom + 0.2}]
    rect metal1 [expr {$drain - 0.45}] [expr {$gate - 0.115}] [expr {$drain + 0.115}] [expr {$y - 1.6}]
    via1 $drain $lift_y

    # M10: source out west and up to the rail, drain down to vcas, gate
    # down through the device to lift
    set x $aggregator_x(source)
    set y [expr {$aggregator_y(drive) + 0.4}]
    device xsource pfet_01v8 0.42 4 $x $y
    set source [strip_x $x 4 -1]
    set drain  [strip_x $x 4 1]
    set bottom [expr {$y - 0.21 - 0.18}]
    set top    [diff_top pfet 0.42 $y]
    set gate   [gate_y pfet 0.42 $y]
    rect metal1 [expr {$source - 0.455}] $bottom [expr {$source + 0.115}] $top
    rect metal1 [expr {$source - 0.455}] $bottom [expr {$source - 0.115}] [expr {$rail_bottom + 0.2}]
    rect metal1 [expr {$drain - 0.115}] [expr {$aggregator_y(vcas) - 0.2}] [expr {$drain + 0.115}] $top
    via1 $drain $aggregator_y(vcas)
    rect metal1 [expr {$x - 0.2}] [expr {$lift_y - 0.2}] [expr {$x + 0.2}] [expr {$gate + 0.115}]
    via1 $x $lift_y

    # well and its tap under the rail
    rect nwell 0.4 $aggregator_y(well) 12.0 $aggregator_height
    ntap 0.7 [expr {$aggregator_height - 1.0}] 11.7 [expr {$aggregator_height - 0.4}]
}

# ----------------------------------------------------------------------
# Capacitors: C3 (outa) and C1 (outb) over the lower mirror fingers,
# C2 (lift to outb) over the floor. Metal3 that is not a plate keeps
# 1.34 um from every MIM.
# ----------------------------------------------------------------------

# Places one MIM and returns its metal3 box and its top plate (metal4) box
proc aggregator_mim {name} {
    global aggregator_mims
    lassign $aggregator_mims($name) size x y flip
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set half [expr {$size / 2.0}]
    set cx [expr {$x + $half + 0.93}]
    set cy [expr {$y + $half + 0.2}]
    if {$flip} {
        place $cell $name $cx $cy h
        set left  [expr {$cx - $half + 0.925}]
        set right [expr {$cx + $half + 0.535}]
    } else {
        place $cell $name $cx $cy
        set left  [expr {$cx - $half - 0.535}]
        set right [expr {$cx + $half - 0.925}]
    }
    set plate [list $x $y [expr {$x + $size + 1.86}] [expr {$y + $size + 0.4}]]
    return [list $plate [list $left [expr {$cy - $half + 0.195}] $right [expr {$cy + $half - 0.195}]]]
}

# Bottom plate on vss: a via stack down to each substrate strip of the
# mirror under the plate, in the margin between the MIM and its contact
# column
proc aggregator_plate_ties {name} {
    global aggregator_mims aggregator_strips
    lassign $aggregator_mims($name) size x y flip
    set tie_x [expr {$flip ? $x + 1.03 : $x + $size + 0.83}]
    set count 0
    foreach strip $aggregator_strips {
        if {$strip > $y + 0.5 && $strip < $y + $size - 0.1} {
            via12 $tie_x $strip
            incr count
        }
    }
    if {$count == 0} {
        error "no substrate strip under $name"
    }
}

proc aggregator_capacitors {lift_y} {
    global aggregator_x

    # C3 on outa, strapped east to the outa track
    lassign [aggregator_mim xc3] plate top
    aggregator_plate_ties xc3
    set strap_y [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
    rect metal4 [expr {[lindex $top 2] - 0.5}] [expr {$strap_y - 0.25}] \
        [expr {$aggregator_x(outa) + 0.25}] [expr {$strap_y + 0.25}]
    via3 $aggregator_x(outa) $strap_y
    aggregator_reach outa $strap_y

    # C1 on outb, strapped from its north edge to the outb track
    lassign [aggregator_mim xc1] plate c1
    aggregator_plate_ties xc1
    set strap_x [expr {([lindex $c1 0] + [lindex $c1 2]) / 2.0}]
    set strap_y [expr {[lindex $plate 3] + 1.5}]
    rect metal4 [expr {$strap_x - 0.25}] [expr {[lindex $c1 3] - 0.2}] \
        [expr {$strap_x + 0.25}] [expr {$strap_y + 0.25}]
    rect metal4 [expr {$strap_x - 0.25}] [expr {$strap_y - 0.25}] \
        [expr {$aggregator_x(outb) + 0.25}] [expr {$strap_y + 0.25}]
    via3 $aggregator_x(outb) $strap_y
    aggregator_reach outb $strap_y

    # C2: bottom plate contact (east) to the C1 top plate, top plate up
    # to the lift line
    lassign [aggregator_mim xc2] plate top
    set join_y [expr {([lindex $c1 1] + [lindex $c1 3]) / 2.0}]
    rect metal4 [expr {[lindex $plate 2] - 0.46}] [expr {$join_y - 0.25}] \
        [expr {[lindex $c1 0] + 0.5}] [expr {$join_y + 0.25}]
    set x $aggregator_x(strap)
    rect metal4 [expr {$x - 0.25}] [expr {[lindex $top 3] - 0.2}] [expr {$x + 0.25}] $lift_y
    via3 $x $lift_y
    via2 $x $lift_y
}

# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

# Leaves the exports in aggregator_exports, a dict of kind, name and
# values in um: outline (x1 y1 x2 y2 on a 0.5 um grid), rail (layer,
# centre, width), pin (layer, x, y) and mim (x1 y1 x2 y2 of each MIM)
proc draw_aggregator {} {
    global aggregator_x aggregator_y aggregator_width aggregator_height \
        aggregator_rails aggregator_span aggregator_strips pins aggregator_exports

    load alcent_aggregator
    set pins [dict create]
    array unset aggregator_span
    set aggregator_strips {}
    aggregator_plan

    aggregator_mirror
    aggregator_floor
    aggregator_bias
    set lift_y [aggregator_driver]
    aggregator_loads $lift_y
    aggregator_capacitors $lift_y

    # vcas and lift lines
    aggregator_reach vcas $aggregator_y(vcas)
    via2 $aggregator_x(vcas) $aggregator_y(vcas)
    hwire metal2 [expr {$aggregator_x(bias) - 4.0}] $aggregator_x(vcas) $aggregator_y(vcas) 0.3
    hwire metal2 [expr {$aggregator_x(diode) + 0.645}] [expr {$aggregator_x(driver) - 1.9}] $lift_y 0.3

    # tracks
    foreach net {outa outb} {
        aggregator_reach $net $aggregator_y($net)
        via2 $aggregator_x($net) $aggregator_y($net)
    }
    foreach net {mida midb oa2 ob2 vcas outa outb} {
        lassign $aggregator_span($net) low high
        vwire metal3 $aggregator_x($net) $low $high 0.4
    }
    lassign $aggregator_span(gate) low high
    vwire metal2 $aggregator_x(gate) $low $high 0.4

    # rails, with the substrate tap under vss
    foreach {name centre width} $aggregator_rails {
        set half [expr {$width / 2.0}]
        rect metal1 0 [expr {$centre - $half}] $aggregator_width [expr {$centre + $half}]
    }
    ptap 0.3 0.2 [expr {$aggregator_width - 0.3}] 0.8

    # ports
    set east  $aggregator_width
    set north $aggregator_height
    foreach net {outa outb} {
        top_label $net metal2 [expr {$aggregator_x($net) - 0.2}] [expr {$aggregator_y($net) - 0.3}] \
            $east [expr {$aggregator_y($net) + 0.3}]
    }
    top_label drive metal2 [expr {$east - 0.6}] [expr {$aggregator_y(drive) - 0.3}] \
        $east [expr {$aggregator_y(drive) + 0.3}]
    vwire metal2 $aggregator_x(lift) $lift_y [expr {$north - 0.2}] 0.4
    top_label lift metal2 [expr {$aggregator_x(lift) - 0.3}] [expr {$north - 0.6}] \
        [expr {$aggregator_x(lift) + 0.3}] $north
    top_label nbias metal2 [expr {$aggregator_x(nbias) - 0.3}] 0 [expr {$aggregator_x(nbias) + 0.3}] 0.6
    foreach {net y1 y2 cut} [list vss 0 0.8 0.5 vdd [expr {$north - 1.2}] $north [expr {$north - 0.7}]] {
        set x $aggregator_x($net)
        top_label $net metal2 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
        foreach offset {-0.5 0.5} {
            pad via1 [expr {$x + $offset}] $cut 0.26
        }
    }

    # exports for the macro script
    set mims {}
    foreach name {xc1 xc2 xc3} {
        lappend mims $name [instance_box $name]
    }
    set aggregator_exports [dict create]
    dict set aggregator_exports outline alcent_aggregator \
        [round_out [gds_box alcent_aggregator] 0.5]
    foreach {name centre width} $aggregator_rails {
        dict set aggregator_exports rail $name [list metal1 [um_format $centre] [um_format $width]]
    }
    dict set aggregator_exports pin $pins
    foreach {name bounds} $mims {
        dict set aggregator_exports mim $name $bounds
    }
}

# ----------------------------------------------------------------------
# Build, in the current folder
# ----------------------------------------------------------------------

# A macro script sets aggregator_build to 0 before it sources this file,
# and then calls draw_aggregator itself
if {![info exists aggregator_build]} {
    set aggregator_build 1
}

if {$aggregator_build} {
    if {[catch {
        draw_aggregator
        load alcent_aggregator
        select top cell
        writeall force
        gds write alcent_aggregator.gds
        write_exports alcent_aggregator.exports $aggregator_exports
    } problem]} {
        puts stderr "alcent_aggregator.tcl: $problem"
        exit 1
    }
    quit -noprompt
}

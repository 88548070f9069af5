# ----------------------------------------------------------------------
# alcent_clamp.tcl: drawn gate clamp line for the slew assists
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] alcent_lib.tcl]

# ----------------------------------------------------------------------
# Clamp floorplan (um)
# ----------------------------------------------------------------------

# From the south: four pairs of follower replica rows (W=0.42 L=10, four
# fingers between two dummies), one pair of ibias unit rows (W=1 L=4,
# eight fingers between two dummies) with the PMOS mirror east of it in
# its own well. Each pair of rows faces a shared gate bar.
array set clamp_plan {
    width           64.5
    height          20.0
    follower_strip0 1.6
    follower_pitch  10.29
    follower_pairs  4
    follower_offset 1.665
    follower_gap    1.2
    pair_pitch      3.13
    unit_strip0     1.6
    unit_pitch      4.29
    unit_fingers    10
    unit_offset     1.555
    unit_gap        1.78
    unit_rail_pitch 4.29
    rail_height     0.6
    ibias_x         3.745
    vpd_x           6.0
    clamp_x         58.0
    copy_x          46.5
    pmos_x          49.0
    pmos_pitch      3.0
    pmos_y          15.8
    well_bottom     14.1
}

# Metal1 rails along the south and north edges: name, centre, width
set clamp_rails {
    vss    0.5     1.0
    vdd    19.3    1.4
}

proc clamp_follower_strip {k} {
    return [expr {$::clamp_plan(follower_strip0) + $k * $::clamp_plan(follower_pitch)}]
}

proc clamp_unit_strip {k} {
    return [expr {$::clamp_plan(unit_strip0) + $k * $::clamp_plan(unit_pitch)}]
}

# Bottom of the substrate tap rail below follower pair j. Rail 0 lies
# under the south vss rail.
proc clamp_rail {j} {
    if {$j == 0} { return 0.2 }
    return [expr {$::clamp_plan(follower_offset) - 1.265 + $j * $::clamp_plan(pair_pitch)}]
}

# ----------------------------------------------------------------------
# Follower replicas: drain and gate on clamp, source on vpd
# ----------------------------------------------------------------------

# Side +1 for a row whose gate contacts face north, -1 for a turned row.
# The end dummies have gate, source and drain on vpd, because their inner
# strip is a vpd source.
proc draw_clamp_follower_row {row y side} {
    global clamp_plan
    set west [clamp_follower_strip 0]
    set east [clamp_follower_strip 6]
    set orient [expr {$side > 0 ? 0 : 180}]
    device xfollower$row nfet_01v8 0.42 10 [expr {($west + $east) / 2.0}] $y $orient 6

    set centre [expr {$y - $side * 0.155}]
    set gate   [expr {$y + $side * 0.33}]

    # sources to the vpd line
    foreach k {0 1 3 5 6} {
        via1 [clamp_follower_strip $k] $centre
    }
    hwire metal2 $west $east $centre 0.3
    via2 $clamp_plan(vpd_x) $centre

    # drains up into the gate bar
    foreach k {2 4} {
        set x [clamp_follower_strip $k]
        rect metal1 [expr {$x - 0.2}] [expr {min($y - $side * 0.1, $gate)}] \
            [expr {$x + 0.2}] [expr {max($y - $side * 0.1, $gate)}]
    }

    # dummy gates to their outer strips
    set from [expr {$y + $side * (0.055 - 0.22)}]
    set to   [expr {$gate + $side * 0.115}]
    rect metal1 [expr {$west - 0.115}] [expr {min($from, $to)}] [expr {$west + 0.45}] [expr {max($from, $to)}]
    rect metal1 [expr {$east - 0.45}] [expr {min($from, $to)}] [expr {$east + 0.115}] [expr {max($from, $to)}]
}

proc draw_clamp_followers {} {
    global clamp_plan
    set pairs $clamp_plan(follower_pairs)
    set bar_west [expr {[clamp_follower_strip 1] + 0.165}]
    set bar_east [expr {[clamp_follower_strip 5] - 0.165}]
    set bar_via  [expr {[clamp_follower_strip 5] - 2.0}]

    for {set j 1} {$j <= $pairs} {incr j} {
        set rail [clamp_rail $j]
        ptap [expr {[clamp_follower_strip 0] - 1.0}] $rail [expr {[clamp_follower_strip 6] + 1.0}] \
            [expr {$rail + $clamp_plan(rail_height)}]
    }

    for {set pair 0} {$pair < $pairs} {incr pair} {
        set y_lower [expr {$clamp_plan(follower_offset) + $pair * $clamp_plan(pair_pitch)}]
        set y_upper [expr {$y_lower + $clamp_plan(follower_gap)}]
        draw_clamp_follower_row [expr {2 * $pair}] $y_lower 1
        draw_clamp_follower_row [expr {2 * $pair + 1}] $y_upper -1

        # shared gate bar to the clamp track
        set bottom [expr {[gate_y nfet 0.42 $y_lower] - 0.115}]
        set top    [expr {[gate_y_down nfet 0.42 $y_upper] + 0.115}]
        rect metal1 $bar_west $bottom $bar_east $top
        set bar_y [expr {($bottom + $top) / 2.0}]
        via1 $bar_via $bar_y
        hwire metal2 $bar_via $clamp_plan(clamp_x) $bar_y 0.3
        via2 $clamp_plan(clamp_x) $bar_y
    }
}

# ----------------------------------------------------------------------
# ibias units: drain on copy, source on vss
# ----------------------------------------------------------------------

proc draw_clamp_unit_row {row y side} {
    global clamp_plan
    set fingers $clamp_plan(unit_fingers)
    set west [clamp_unit_strip 0]
    set east [clamp_unit_strip $fingers]
    set orient [expr {$side > 0 ? 0 : 180}]
    device xunit$row nfet_01v8 1 4 [expr {($west + $east) / 2.0}] $y $orient $fingers

    set outer [expr {$y - $side * 0.655}]
    set rail  [expr {$y - $side * 0.955}]
    set gate  [expr {$y + $side * 0.62}]
    set far   [expr {$y - $side * 0.455}]

    # sources to the tap rail, drains to the copy line
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [clamp_unit_strip $k]
        if {$k % 2 == 0 && $k > 0 && $k < $fingers} {
            via1 $x $far
            continue
        }
        rect metal1 [expr {$x - 0.115}] [expr {min($outer, $rail)}] \
            [expr {$x + 0.115}] [expr {max($outer, $rail)}]
    }
    hwire metal2 [clamp_unit_strip 2] $clamp_plan(copy_x) $far 0.3

    # dummy gates to their outer strips
    set from [expr {$y + $side * (0.345 - 0.22)}]
    set to   [expr {$gate + $side * 0.115}]
    rect metal1 [expr {$west - 0.115}] [expr {min($from, $to)}] [expr {$west + 0.45}] [expr {max($from, $to)}]
    rect metal1 [expr {$east - 0.45}] [expr {min($from, $to)}] [expr {$east + 0.115}] [expr {max($from, $to)}]
    return $far
}

proc draw_clamp_units {} {
    global clamp_plan
    set fingers $clamp_plan(unit_fingers)
    set rail [clamp_rail $clamp_plan(follower_pairs)]
    set top_rail [expr {$rail + $clamp_plan(unit_rail_pitch)}]
    ptap [expr {[clamp_unit_strip 0] - 1.0}] $top_rail [expr {[clamp_unit_strip $fingers] + 1.0}] \
        [expr {$top_rail + $clamp_plan(rail_height)}]

    set y_lower [expr {$rail + $clamp_plan(unit_offset)}]
    set y_upper [expr {$y_lower + $clamp_plan(unit_gap)}]
    set lower_line [draw_clamp_unit_row 0 $y_lower 1]
    set upper_line [draw_clamp_unit_row 1 $y_upper -1]

    # shared gate bar to the ibias track
    set bottom [expr {[gate_y nfet 1 $y_lower] - 0.115}]
    set top    [expr {[gate_y_down nfet 1 $y_upper] + 0.115}]
    rect metal1 [expr {[clamp_unit_strip 1] + 0.165}] $bottom \
        [expr {[clamp_unit_strip [expr {$fingers - 1}]] - 0.165}] $top
    set bar_y [expr {($bottom + $top) / 2.0}]
    set bar_via [expr {[clamp_unit_strip 1] + 2.145}]
    via1 $bar_via $bar_y
    hwire metal2 $clamp_plan(ibias_x) $bar_via $bar_y 0.3
    via2 $clamp_plan(ibias_x) $bar_y
    return [list $lower_line $bar_y [expr {$top_rail + $clamp_plan(rail_height)}]]
}

# ----------------------------------------------------------------------
# PMOS mirror: D M17 M18 D, sources west, drains east
# ----------------------------------------------------------------------

proc draw_clamp_mirror {copy_bottom} {
    global clamp_plan clamp_rails
    set y $clamp_plan(pmos_y)
    set pitch $clamp_plan(pmos_pitch)
    set rail_bottom [expr {[lindex $clamp_rails 4] - [lindex $clamp_rails 5] / 2.0}]
    set names {xdummy_west xm17 xm18 xdummy_east}
    set gate   [gate_y pfet 2 $y]
    set bottom [expr {$y - 1.18}]
    set line   [expr {$y - 1.6}]
    set first  [expr {$clamp_plan(pmos_x) - 1.6}]
    set last   [expr {$clamp_plan(pmos_x) + 3 * $pitch + 1.6}]

    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$clamp_plan(pmos_x) + $k * $pitch}]
        set name [lindex $names $k]
        device $name pfet_01v8 2 2 $x $y
        set xs($name) $x
        set strips [list [strip_x $x 2 -1]]
        if {$name eq "xdummy_west" || $name eq "xdummy_east"} {
            tie_dummy pfet 2 2 $x $y
            vwire metal1 $x $gate $rail_bottom 0.4
            lappend strips [strip_x $x 2 1]
        }
        foreach strip $strips {
            rect metal1 [expr {$strip - 0.115}] [expr {$line - 0.2}] [expr {$strip + 0.115}] $bottom
        }
    }
    hwire metal1 $first $last $line 0.4

    # M17 drain to the shared gate bar
    set m17_drain [strip_x $xs(xm17) 2 1]
    set top [diff_top pfet 2 $y]
    rect metal1 [expr {$m17_drain - 0.45}] [expr {$top - 0.22}] [expr {$m17_drain + 0.115}] [expr {$gate + 0.115}]
    rect metal1 [expr {$xs(xm17) - 0.98}] [expr {$gate - 0.115}] [expr {$xs(xm18) + 0.98}] [expr {$gate + 0.115}]

    # copy from the unit rows to the gate bar
    set copy_via [expr {$xs(xm17) - 0.5}]
    vwire metal2 $clamp_plan(copy_x) $copy_bottom $gate 0.3
    hwire metal2 $clamp_plan(copy_x) $copy_via $gate 0.3
    via1 $copy_via $gate

    # M18 drain to the clamp track
    set m18_drain [strip_x $xs(xm18) 2 1]
    set drain_y [expr {$y - 0.18}]
    via1 $m18_drain $drain_y
    hwire metal2 $m18_drain $clamp_plan(clamp_x) $drain_y 0.3
    via2 $clamp_plan(clamp_x) $drain_y

    # well and its tap under the vdd rail
    set height $clamp_plan(height)
    rect nwell [expr {$first - 0.5}] $clamp_plan(well_bottom) [expr {$last + 0.5}] $height
    ntap $first [expr {$height - 1.1}] $last [expr {$height - 0.5}]
}

# ----------------------------------------------------------------------
# Clamp block
# ----------------------------------------------------------------------

# Leaves the exports in clamp_exports, a dict of kind, name and values in
# um: outline (x1 y1 x2 y2 on a 0.5 um grid), rail (layer, centre, width)
# and pin (layer, x, y)
proc draw_clamp {} {
    global clamp_plan clamp_rails pins clamp_exports
    load alcent_clamp
    set pins [dict create]
    set width  $clamp_plan(width)
    set height $clamp_plan(height)

    ptap [expr {[clamp_follower_strip 0] - 1.0}] [clamp_rail 0] [expr {[clamp_follower_strip 6] + 1.0}] \
        [expr {[clamp_rail 0] + $clamp_plan(rail_height)}]
    draw_clamp_followers
    lassign [draw_clamp_units] copy_bottom ibias_bottom units_top
    draw_clamp_mirror $copy_bottom

    foreach {name centre rail_width} $clamp_rails {
        set half [expr {$rail_width / 2.0}]
        rect metal1 0 [expr {$centre - $half}] $width [expr {$centre + $half}]
    }

    # vss straps beside the rows, joining the tap rails
    set follower_top [expr {[clamp_rail $clamp_plan(follower_pairs)] + $clamp_plan(rail_height)}]
    vwire metal1 [expr {[clamp_follower_strip 0] - 0.6}] 0.15 [expr {$units_top - 0.15}] 0.3
    vwire metal1 [expr {[clamp_follower_strip 6] + 0.6}] 0.15 [expr {$follower_top - 0.15}] 0.3

    # tracks to the north edge
    set track_top [expr {$height - 0.2}]
    set vpd_bottom [expr {$clamp_plan(follower_offset) - 0.155}]
    set clamp_bottom [expr {[gate_y nfet 0.42 $clamp_plan(follower_offset)] + 0.27}]
    vwire metal3 $clamp_plan(vpd_x) $vpd_bottom $track_top 0.4
    vwire metal3 $clamp_plan(clamp_x) $clamp_bottom $track_top 0.4
    vwire metal3 $clamp_plan(ibias_x) $ibias_bottom $track_top 0.4

    # ports: signals on metal3 at the north edge, supplies on metal2 over
    # their rails
    foreach name {ibias vpd clamp} {
        set x $clamp_plan(${name}_x)
        top_label $name metal3 [expr {$x - 0.2}] [expr {$height - 0.6}] [expr {$x + 0.2}] $height
    }
    foreach {name centre rail_width} $clamp_rails x1 {0.5 61.5} {
        set half [expr {$rail_width / 2.0}]
        set x2 [expr {$x1 + 2.0}]
        for {set x [expr {$x1 + 0.4}]} {$x < $x2} {set x [expr {$x + 0.6}]} {
            pad via1 $x $centre 0.26
        }
        top_label $name metal2 $x1 [expr {$centre - $half}] $x2 [expr {$centre + $half}]
    }

    set clamp_exports [dict create]
    dict set clamp_exports outline alcent_clamp [round_out [gds_box alcent_clamp] 0.5]
    foreach {name centre rail_width} $clamp_rails {
        dict set clamp_exports rail $name [list metal1 [um_format $centre] [um_format $rail_width]]
    }
    dict set clamp_exports pin $pins
}

# ----------------------------------------------------------------------
# Build, in the current folder
# ----------------------------------------------------------------------

# A macro script sets clamp_build to 0 before it sources this file, and
# then calls draw_clamp itself
if {![info exists clamp_build]} {
    set clamp_build 1
}

if {$clamp_build} {
    if {[catch {
        draw_clamp
        load alcent_clamp
        select top cell
        writeall force
        gds write alcent_clamp.gds
        write_exports alcent_clamp.exports $clamp_exports
    } problem]} {
        puts stderr "alcent_clamp.tcl: $problem"
        exit 1
    }
    quit -noprompt
}

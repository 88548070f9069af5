# ----------------------------------------------------------------------
# alcent_bias.tcl: drawn op-amp and buffer tail bias
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] alcent_lib.tcl]

# ----------------------------------------------------------------------
# Bias floorplan (um)
# ----------------------------------------------------------------------

# Unit array: rows of 14 fingers of W=1 L=4, twelve units between two
# dummy fingers, in pairs of rows that face each other across a shared
# gate bar, with a substrate tap rail between pairs
array set bias_plan {
    width        62.0
    height       58.5
    strip0       1.2
    finger_pitch 4.29
    fingers      14
    pairs        12
    rail0        0.2
    rail_height  0.6
    pair_pitch   4.29
    row_offset   1.555
    row_gap      1.78
    ibias_x      3.345
    pbias_x      57.7
    nbias_x      15.345
    well_bottom  53.0
    pmos_y       55.0
    pmos_x       57.2
    pmos_pitch   3.0
    resistor_y   54.6
}

# Rows from the bottom: the outer rows are dummies, and the 32 ibias
# diode units take the middle four fingers of the central eight rows
proc bias_row_role {row} {
    set last [expr {2 * $::bias_plan(pairs) - 1}]
    if {$row == 0 || $row == $last} { return dummy }
    if {$row >= 8 && $row <= 15} { return diode }
    return sink
}

# Metal1 rails along the south and north edges: name, centre, width
set bias_rails {
    vss    0.5     1.0
    vdd    57.8    1.4
}

proc bias_strip {k} {
    return [expr {$::bias_plan(strip0) + $k * $::bias_plan(finger_pitch)}]
}

# ----------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------

# Side +1 for a row whose gate contacts face north, -1 for a turned row
proc draw_bias_row {row y side} {
    global bias_plan
    set fingers $bias_plan(fingers)
    set centre [expr {([bias_strip 0] + [bias_strip $fingers]) / 2.0}]
    set orient [expr {$side > 0 ? 0 : 180}]
    device xrow$row nfet_01v8 1 4 $centre $y $orient $fingers

    set role [bias_row_role $row]
    set outer [expr {$y - $side * 0.655}]
    set rail  [expr {$y - $side * 0.955}]
    set gate  [expr {$y + $side * 0.62}]

    # sources down to the tap rail
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$role ne "dummy" && $k % 2 == 0 && $k > 0 && $k < $fingers} { continue }
        set x [bias_strip $k]
        rect metal1 [expr {$x - 0.115}] [expr {min($outer, $rail)}] \
            [expr {$x + 0.115}] [expr {max($outer, $rail)}]
    }

    # dummy gates to the vss straps
    set west [bias_strip 0]
    set east [bias_strip $fingers]
    if {$role eq "dummy"} {
        rect metal1 [expr {$west - 0.115}] [expr {$gate - 0.115}] \
            [expr {$east + 0.115}] [expr {$gate + 0.115}]
        return
    }
    rect metal1 [expr {$west - 0.115}] [expr {$gate - 0.115}] \
        [expr {$west + 0.45}] [expr {$gate + 0.115}]
    rect metal1 [expr {$east - 0.45}] [expr {$gate - 0.115}] \
        [expr {$east + 0.115}] [expr {$gate + 0.115}]

    # drains: pbias at the far end of the strip, the diode units at the
    # near end, up to the gate bar
    set far  [expr {$y - $side * 0.455}]
    set near [expr {$y + $side * 0.145}]
    for {set k 2} {$k < $fingers} {incr k 2} {
        if {$role eq "diode" && ($k == 6 || $k == 8)} {
            via1 [bias_strip $k] $near
        } else {
            via1 [bias_strip $k] $far
        }
    }
    hwire metal2 [bias_strip 2] $bias_plan(pbias_x) $far 0.3
    via2 $bias_plan(pbias_x) $far
    if {$role eq "diode"} {
        hwire metal2 [bias_strip 6] [bias_strip 8] $near 0.3
    }
}

proc draw_bias_units {} {
    global bias_plan
    set fingers $bias_plan(fingers)
    set west [bias_strip 0]
    set east [bias_strip $fingers]
    set bar_west [expr {[bias_strip 1] + 0.165}]
    set bar_east [expr {[bias_strip [expr {$fingers - 1}]] - 0.165}]
    set bar_via  [expr {[bias_strip 1] + 2.145}]
    set diode_x  [bias_strip 7]

    for {set pair 0} {$pair <= $bias_plan(pairs)} {incr pair} {
        set rail [expr {$bias_plan(rail0) + $pair * $bias_plan(pair_pitch)}]
        ptap [expr {$west - 0.6}] $rail [expr {$east + 0.6}] [expr {$rail + $bias_plan(rail_height)}]
    }

    for {set pair 0} {$pair < $bias_plan(pairs)} {incr pair} {
        set lower [expr {2 * $pair}]
        set upper [expr {$lower + 1}]
        set y_lower [expr {$bias_plan(rail0) + $pair * $bias_plan(pair_pitch) + $bias_plan(row_offset)}]
        set y_upper [expr {$y_lower + $bias_plan(row_gap)}]
        draw_bias_row $lower $y_lower 1
        draw_bias_row $upper $y_upper -1

        # Gate bar over the active fingers of both rows, or of the one
        # active row beside a dummy row
        set gates {}
        if {[bias_row_role $lower] ne "dummy"} { lappend gates [gate_y nfet 1 $y_lower] }
        if {[bias_row_role $upper] ne "dummy"} { lappend gates [gate_y_down nfet 1 $y_upper] }
        set bottom [expr {[tcl::mathfunc::min {*}$gates] - 0.115}]
        set top    [expr {[tcl::mathfunc::max {*}$gates] + 0.115}]
        rect metal1 $bar_west $bottom $bar_east $top
        set bar_y [expr {($bottom + $top) / 2.0}]

        # bar to the ibias track
        via1 $bar_via $bar_y
        hwire metal2 $bias_plan(ibias_x) $bar_via $bar_y 0.3
        via2 $bias_plan(ibias_x) $bar_y
        if {$pair == 0} { set ibias_bottom $bar_y }

        # diode drains onto the bar
        if {[bias_row_role $lower] eq "diode"} {
            vwire metal2 $diode_x [expr {$y_lower + 0.145}] [expr {$y_upper - 0.145}] 0.3
            via1 $diode_x $bar_y
        }
    }

    # vss straps along both outer strips
    set top_rail [expr {$bias_plan(rail0) + $bias_plan(pairs) * $bias_plan(pair_pitch)}]
    foreach x [list $west $east] {
        rect metal1 [expr {$x - 0.115}] $bias_plan(rail0) [expr {$x + 0.115}] \
            [expr {$top_rail + $bias_plan(rail_height)}]
    }
    return $ibias_bottom
}

# ----------------------------------------------------------------------
# pbias diode M3 between two dummies, in its own well
# ----------------------------------------------------------------------

proc draw_bias_pmos {} {
    global bias_plan bias_rails
    set x $bias_plan(pmos_x)
    set y $bias_plan(pmos_y)
    set pitch $bias_plan(pmos_pitch)
    set rail_bottom [expr {[lindex $bias_rails 4] - [lindex $bias_rails 5] / 2.0}]

    device xm3 pfet_01v8 2 2 $x $y
    foreach name {xdummy_west xdummy_east} dx [list [expr {-$pitch}] $pitch] {
        set dummy_x [expr {$x + $dx}]
        device $name pfet_01v8 2 2 $dummy_x $y
        tie_dummy pfet 2 2 $dummy_x $y
        vwire metal1 $dummy_x [gate_y pfet 2 $y] $rail_bottom 0.4
    }

    # drain to gate, source to the east dummy
    set gate  [gate_y pfet 2 $y]
    set top   [diff_top pfet 2 $y]
    set drain  [strip_x $x 2 -1]
    set source [strip_x $x 2 1]
    rect metal1 [expr {$drain - 0.115}] [expr {$top - 0.22}] [expr {$drain + 0.45}] [expr {$gate + 0.115}]
    rect metal1 [expr {$source - 0.115}] [expr {$y - 0.4}] \
        [expr {[strip_x [expr {$x + $pitch}] 2 -1] + 0.115}] $y

    # gate to the pbias track
    via1 $bias_plan(pbias_x) $gate
    via2 $bias_plan(pbias_x) $gate

    # well and its tap under the vdd rail
    set height $bias_plan(height)
    rect nwell [expr {$x - $pitch - 1.9}] $bias_plan(well_bottom) [expr {$x + $pitch + 1.7}] $height
    ntap [expr {$x - $pitch - 1.4}] [expr {$height - 1.1}] [expr {$x + $pitch + 1.2}] [expr {$height - 0.5}]
    return $gate
}

# ----------------------------------------------------------------------
# Gate link R1 from ibias to nbias
# ----------------------------------------------------------------------

proc draw_bias_link {} {
    global bias_plan
    set y $bias_plan(resistor_y)
    set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 10 nx 1 guard 0]
    place $resistor xr1 [expr {($bias_plan(ibias_x) + $bias_plan(nbias_x)) / 2.0}] $y 90
    via12 $bias_plan(ibias_x) $y
    via12 $bias_plan(nbias_x) $y
}

# ----------------------------------------------------------------------
# Bias block
# ----------------------------------------------------------------------

# Leaves the exports in bias_exports, a dict of kind, name and values in
# um: outline (x1 y1 x2 y2 on a 0.5 um grid), rail (layer, centre, width)
# and pin (layer, x, y)
proc draw_bias {} {
    global bias_plan bias_rails pins bias_exports
    load alcent_bias
    set pins [dict create]
    set width  $bias_plan(width)
    set height $bias_plan(height)

    set ibias_bottom [draw_bias_units]
    set pbias_gate [draw_bias_pmos]
    draw_bias_link

    foreach {name centre rail_width} $bias_rails {
        set half [expr {$rail_width / 2.0}]
        rect metal1 0 [expr {$centre - $half}] $width [expr {$centre + $half}]
    }

    # tracks to the north edge
    set pbias_bottom [expr {$bias_plan(rail0) + $bias_plan(row_offset) + $bias_plan(row_gap) + 0.455}]
    set track_top [expr {$height - 0.2}]
    vwire metal3 $bias_plan(ibias_x) $ibias_bottom $track_top 0.4
    vwire metal3 $bias_plan(pbias_x) $pbias_bottom $track_top 0.4
    vwire metal3 $bias_plan(nbias_x) $bias_plan(resistor_y) $track_top 0.4

    # ports: signals on metal3 at the north edge, supplies on metal2 over
    # their rails
    foreach name {ibias nbias pbias} {
        set x $bias_plan(${name}_x)
        top_label $name metal3 [expr {$x - 0.2}] [expr {$height - 0.6}] [expr {$x + 0.2}] $height
    }
    foreach {name centre rail_width} $bias_rails x1 {0.5 59.5} {
        set half [expr {$rail_width / 2.0}]
        set x2 [expr {$x1 + 2.0}]
        for {set x [expr {$x1 + 0.4}]} {$x < $x2} {set x [expr {$x + 0.6}]} {
            pad via1 $x $centre 0.26
        }
        top_label $name metal2 $x1 [expr {$centre - $half}] $x2 [expr {$centre + $half}]
    }

    set bias_exports [dict create]
    dict set bias_exports outline alcent_bias [round_out [gds_box alcent_bias] 0.5]
    foreach {name centre rail_width} $bias_rails {
        dict set bias_exports rail $name [list metal1 [um_format $centre] [um_format $rail_width]]
    }
    dict set bias_exports pin $pins
}

# ----------------------------------------------------------------------
# Build, in the current folder
# ----------------------------------------------------------------------

# A macro script sets bias_build to 0 before it sources this file, and
# then calls draw_bias itself
if {![info exists bias_build]} {
    set bias_build 1
}

if {$bias_build} {
    if {[catch {
        draw_bias
        load alcent_bias
        select top cell
        writeall force
        gds write alcent_bias.gds
        write_exports alcent_bias.exports $bias_exports
    } problem]} {
        puts stderr "alcent_bias.tcl: $problem"
        exit 1
    }
    quit -noprompt
}

# ----------------------------------------------------------------------
# alcent_core.tcl: ALCENT macro and its integrator view
# ----------------------------------------------------------------------

set core_here [file dirname [file normalize [info script]]]
foreach block {array aggregator buffer injector bias clamp} {
    set ${block}_build 0
    source [file join $core_here alcent_$block.tcl]
}

# ----------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------

# The array keeps its own origin. West of it a channel of metal3 tracks
# takes its buses, and west of the channel stand two columns: buffer,
# aggregator, clamp and injector against the channel, the bias beyond
# them. Wires run on metal2 across and on metal3 along the channel.
set core_column_east -41.0
set core_bias_gap    4.0

# Channel tracks from east to west: net, x and width. A block wire that
# shares its height with a bus must turn on a track west of that bus's
# track, so drive sits west of vdd, lift west of nbias and the buffer's
# vss rail west of inj.
set core_tracks {
    vdd   -22.5 1.0   outa  -24.0 0.4   fb    -25.0 0.4   outb  -26.0 0.4
    nbias -27.0 0.4   vpd   -28.0 0.4   inj   -29.0 0.4   clamp -30.0 0.4
    drive -31.0 0.4   lift  -32.0 0.4   vout  -33.0 0.4   inn   -34.0 0.4
    pbias -35.0 0.4   idle  -36.0 0.4   vss   -37.5 1.0
}

# Tracks that end in a pin on the south edge
set core_south_pins {vdd outa fb vpd drive vout inn idle vss}

# Lane under the aggregator, from the top: its nbias, the clamp's vpd,
# clamp and ibias
array set core_lane {nbias 0.6 vpd 1.5 clamp 2.4 ibias 3.3}
set core_lane_height 4.0

# Lane between the aggregator and the buffer: the aggregator's vdd and lift
array set core_lift_lane {vdd 0.8 lift 2.1}
set core_lift_lane_height 3.5

# Lane above the buffer: the bias outputs and its vdd, carried east
array set core_top_lane {nbias 3.0 pbias 4.0 vdd 5.0}

# Gaps: clamp to injector, injector to the south edge, array to the
# substrate strip, strip width, strip to the north edge
set core_clamp_gap  1.5
set core_south_gap  2.0
set core_strip_gap  1.5
set core_strip      1.0
set core_north_gap  0.5

# Metal5 shield: margin inside the outline and overlap onto each MIM
set core_shield_margin  0.5
set core_shield_overlap 1.5

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

array set core_track_x {}
array set core_span {}

proc core_reach {net y} {
    global core_span
    if {[info exists core_span($net)]} {
        lassign $core_span($net) low high
        set core_span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set core_span($net) [list $y $y]
    }
}

# Metal2 wire at height y from x to the net's track, with its via
proc core_to_track {net x y {width 0.4}} {
    global core_track_x
    set track $core_track_x($net)
    hwire metal2 $x $track $y $width
    via2 $track $y
    core_reach $net $y
}

# Metal1 rail of a block carried east to a power track
proc core_rail_to_track {net x y width} {
    global core_track_x
    set track $core_track_x($net)
    hwire metal1 $x $track $y $width
    via1 $track $y
    via2 $track $y
    core_reach $net $y
}

# Metal3 from a point down to the south edge, ending on it exactly
proc core_drop {x y south} {
    rect metal3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc core_offset {point dx dy} {
    lassign $point x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Pin centre of a block's export, moved by the block's place
proc core_pin {exports name dx dy} {
    lassign [dict get $exports pin $name] layer x y
    return [core_offset [list $x $y] $dx $dy]
}

proc core_size {exports cell} {
    lassign [dict get $exports outline $cell] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc core_rail {exports name dy} {
    lassign [dict get $exports rail $name] layer centre width
    return [list [expr {$centre + $dy}] $width]
}

# Via from metal3 through metal5, for the shield's tie to vss
proc core_via_shield {x y} {
    pad metal3 $x $y 1.0
    pad via3 $x $y 0.4
    pad metal4 $x $y 1.6
    pad via4 $x $y 1.2
    pad metal5 $x $y 2.0
}

# ----------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------

# Leaves the outline in core_outline, the south pins in core_pins and the
# port names in core_ports
proc draw_core {} {
    global core_column_east core_bias_gap core_tracks core_south_pins \
        core_lane core_lane_height core_lift_lane core_lift_lane_height \
        core_top_lane core_clamp_gap core_south_gap core_strip_gap core_strip \
        core_north_gap core_shield_margin core_shield_overlap \
        core_track_x core_span core_outline core_pins core_ports pins \
        array_exports aggregator_exports buffer_exports injector_exports \
        bias_exports clamp_exports

    draw_array
    draw_aggregator
    draw_buffer
    draw_injector
    draw_bias
    draw_clamp

    foreach {net x width} $core_tracks {
        set core_track_x($net) $x
    }
    array unset core_span

    # places: the aggregator hangs from its outa and outb pins on the
    # array's buses, the buffer stands above it and the blocks below it
    # follow its height, which the finger width of its lower devices sets
    set east $core_column_east
    lassign [core_size $aggregator_exports alcent_aggregator] agg_w agg_h
    lassign [dict get $array_exports bus outa] layer outa_y
    lassign [dict get $aggregator_exports pin outa] layer pin_x pin_y
    set agg_x [expr {$east - $agg_w}]
    set agg_y [expr {$outa_y - $pin_y}]
    set agg_top [expr {$agg_y + $agg_h}]

    lassign [core_size $clamp_exports alcent_clamp] clamp_w clamp_h
    set clamp_x [expr {$east - $clamp_w}]
    set clamp_y [expr {$agg_y - $core_lane_height - $clamp_h}]

    lassign [core_size $injector_exports alcent_injector] inj_w inj_h
    set inj_x [expr {$east - $inj_w}]
    set inj_y [expr {$clamp_y - $core_clamp_gap - $inj_h}]

    lassign [core_size $buffer_exports alcent_buffer] buf_w buf_h
    set buf_x [expr {$east - $buf_w}]
    set buf_y [expr {$agg_top + $core_lift_lane_height}]
    set buf_top [expr {$buf_y + $buf_h}]

    lassign [core_size $bias_exports alcent_bias] bias_w bias_h
    set bias_x [expr {min($clamp_x, $agg_x, $buf_x, $inj_x) - $core_bias_gap - $bias_w}]
    set bias_y $inj_y

    lassign [dict get $array_exports outline alcent_array] array_x1 array_y1 array_x2 array_y2
    set south [expr {min($inj_y, $array_y1) - $core_south_gap}]
    set strip_y [expr {$array_y2 + $core_strip_gap}]
    set north [expr {$strip_y + $core_strip + $core_north_gap}]
    set west [expr {$bias_x - 2.5}]
    set core_outline [list $west $south $array_x2 $north]

    load alcent_core
    set pins [dict create]
    place alcent_array      xarray 0 0
    place alcent_aggregator xagg   $agg_x $agg_y
    place alcent_buffer     xbuf   $buf_x $buf_y
    place alcent_clamp      xclp   $clamp_x $clamp_y
    place alcent_injector   xinj   $inj_x $inj_y
    place alcent_bias       xbias  $bias_x $bias_y

    # array buses to their tracks; outa and outb run on to the aggregator
    foreach net {vdd fb nbias vpd inj clamp vss} {
        lassign [dict get $array_exports bus $net] layer y width
        core_to_track $net 0 $y $width
    }
    foreach net {outa outb} {
        lassign [dict get $array_exports bus $net] layer y width
        lassign [core_pin $aggregator_exports $net $agg_x $agg_y] x
        hwire metal2 $x 0 $y $width
        via2 $core_track_x($net) $y
        core_reach $net $y
    }

    # aggregator: drive east, rails, nbias and vdd into the lanes
    lassign [core_pin $aggregator_exports drive $agg_x $agg_y] x y
    core_to_track drive $x $y
    lassign [core_rail $aggregator_exports vss $agg_y] y width
    core_rail_to_track vss $east $y $width
    lassign [core_pin $aggregator_exports nbias $agg_x $agg_y] x
    set y [expr {$agg_y - $core_lane(nbias)}]
    vwire metal2 $x $y [expr {$agg_y + 0.3}] 0.4
    core_to_track nbias $x $y
    lassign [core_pin $aggregator_exports vdd $agg_x $agg_y] x
    set y [expr {$agg_top + $core_lift_lane(vdd)}]
    vwire metal2 $x [expr {$agg_top - 0.3}] $y 0.6
    core_to_track vdd $x $y
    lassign [core_pin $aggregator_exports lift $agg_x $agg_y] x
    set y [expr {$agg_top + $core_lift_lane(lift)}]
    vwire metal2 $x [expr {$agg_top - 0.3}] $y 0.4
    core_to_track lift $x $y

    # buffer: every pin on its east edge
    foreach net {out in inn pbias lift} {
        lassign [core_pin $buffer_exports $net $buf_x $buf_y] x y
        core_to_track [dict get {out vout in outb inn inn pbias pbias lift lift} $net] $x $y
    }
    lassign [core_rail $buffer_exports vss $buf_y] y width
    core_rail_to_track vss $east $y $width
    lassign [core_rail $buffer_exports vdd $buf_y] y width
    core_rail_to_track vdd $east $y $width

    # clamp: pins up into the lane, rails east
    foreach net {vpd clamp} {
        lassign [core_pin $clamp_exports $net $clamp_x $clamp_y] x
        set y [expr {$agg_y - $core_lane($net)}]
        vwire metal3 $x [expr {$clamp_y + $clamp_h - 0.3}] $y 0.4
        via2 $x $y
        core_to_track $net $x $y
    }
    lassign [core_rail $clamp_exports vss $clamp_y] y width
    core_rail_to_track vss $east $y $width
    lassign [core_rail $clamp_exports vdd $clamp_y] y width
    core_rail_to_track vdd $east $y $width

    # injector: pins on the east edge, itest west, south rail east
    foreach net {inj vpd idle} {
        lassign [core_pin $injector_exports $net $inj_x $inj_y] x y
        core_to_track $net $x $y
    }
    lassign [core_rail $injector_exports vss_south $inj_y] y width
    core_rail_to_track vss $east $y $width

    # itest to the south edge, west of the injector
    lassign [core_pin $injector_exports itest $inj_x $inj_y] x y
    set itest_x [expr {$inj_x - 2.0}]
    hwire metal2 $x $itest_x $y 0.4
    via2 $itest_x $y
    core_drop $itest_x $y $south
    dict set core_pins itest [list $itest_x $south]

    # bias: its vss rail joins the injector's, its outputs and vdd rise
    # west of the east column to the lane above the buffer
    lassign [core_rail $bias_exports vss $bias_y] y width
    hwire metal1 [expr {$bias_x + $bias_w}] $inj_x $y $width
    set bias_top [expr {$bias_y + $bias_h}]
    foreach net {nbias pbias} {
        lassign [core_pin $bias_exports $net $bias_x $bias_y] x
        set y [expr {$buf_top + $core_top_lane($net)}]
        vwire metal3 $x [expr {$bias_top - 0.3}] $y 0.4
        via2 $x $y
        core_to_track $net $x $y
    }
    lassign [core_pin $bias_exports vdd $bias_x $bias_y] x y
    set top [expr {$buf_top + $core_top_lane(vdd)}]
    via2 $x $y
    vwire metal3 $x $y $top 0.4
    via2 $x $top
    core_to_track vdd $x $top

    # ibias: the bias pin over its top and down its west side to the south
    # edge, with the clamp's pin joined from the lane
    lassign [core_pin $bias_exports ibias $bias_x $bias_y] x
    set y [expr {$bias_top + 1.5}]
    set ibias_x [expr {$bias_x - 1.5}]
    set join_x [expr {$bias_x + $bias_w + $core_bias_gap / 2.0}]
    vwire metal3 $x [expr {$bias_top - 0.3}] $y 0.4
    via2 $x $y
    hwire metal2 $ibias_x $join_x $y 0.4
    via2 $ibias_x $y
    core_drop $ibias_x $y $south
    lassign [core_pin $clamp_exports ibias $clamp_x $clamp_y] x
    set lane_y [expr {$agg_y - $core_lane(ibias)}]
    vwire metal3 $x [expr {$clamp_y + $clamp_h - 0.3}] $lane_y 0.4
    via2 $x $lane_y
    hwire metal2 $x $join_x $lane_y 0.4
    via2 $join_x $lane_y
    via2 $join_x $y
    vwire metal3 $join_x $lane_y $y 0.4
    dict set core_pins ibias [list $ibias_x $south]

    # substrate strip toward the photodiode row, tied to vss
    ptap [expr {$west + 0.5}] $strip_y [expr {$array_x2 - 0.5}] [expr {$strip_y + $core_strip}]
    set y [expr {$strip_y + $core_strip / 2.0}]
    via1 $core_track_x(vss) $y
    via2 $core_track_x(vss) $y
    core_reach vss $y

    # tracks, with the pin nets carried to the south edge
    foreach net $core_south_pins {
        core_reach $net $south
        dict set core_pins $net [list $core_track_x($net) $south]
    }
    foreach {net x width} $core_tracks {
        lassign $core_span($net) low high
        set half [expr {$width / 2.0}]
        if {$low > $south} { set low [expr {$low - $half}] }
        rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$high + $half}]
    }

    # references from the divider ends, selects out of the south edge
    foreach {name net} {lo vref_lo hi vref_hi} {
        lassign [dict get $array_exports pin $name] layer x y
        via2 $x $y
        core_drop $x $y $south
        dict set core_pins $net [list $x $south]
    }
    for {set k 1} {$k <= 7} {incr k} {
        lassign [dict get $array_exports pin sel$k] layer x y
        core_drop $x $y $south
        dict set core_pins sel$k [list $x $south]
    }

    # shield over the circuit, open over every MIM
    set margin $core_shield_margin
    rect metal5 [expr {$west + $margin}] [expr {$south + $margin}] \
        [expr {$array_x2 - $margin}] [expr {$north - $margin}]
    set mims {}
    dict for {name box} [dict get $array_exports mim] {
        lappend mims $box
    }
    dict for {name box} [dict get $aggregator_exports mim] {
        lappend mims [list {*}[core_offset [lrange $box 0 1] $agg_x $agg_y] \
            {*}[core_offset [lrange $box 2 3] $agg_x $agg_y]]
    }
    set inset $core_shield_overlap
    foreach box $mims {
        lassign $box x1 y1 x2 y2
        box [expr {$x1 + $inset}]um [expr {$y1 + $inset}]um \
            [expr {$x2 - $inset}]um [expr {$y2 - $inset}]um
        erase metal5
    }
    core_via_shield $core_track_x(vss) [expr {$south + 2.0}]

    # ports: in and sense on the north edge, the rest on the south edge
    for {set k 1} {$k <= 7} {incr k} {
        foreach name [list in$k sense$k] {
            lassign [dict get $array_exports pin $name] layer x y
            vwire metal3 $x $y [expr {$north - 0.2}] 0.4
            top_label $name metal3 [expr {$x - 0.2}] [expr {$north - 0.6}] [expr {$x + 0.2}] $north
        }
    }
    dict for {name place} $core_pins {
        lassign $place x y
        set half [expr {$name in {vdd vss} ? 0.5 : 0.2}]
        top_label $name metal3 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 0.6}]
    }

    set core_ports [dict keys $pins]

    # outline for the abstract
    box [expr {$west}]um [expr {$south}]um [expr {$array_x2}]um [expr {$north}]um
    property FIXED_BBOX [box values]
}

# ----------------------------------------------------------------------
# Integrator view
# ----------------------------------------------------------------------

# alcent joins sense to in, fb and inn to vout and drive to outa on
# metal of its own, and keeps only the specification's pins
proc draw_alcent {} {
    global core_outline core_pins core_track_x array_exports pins alcent_ports

    load alcent
    set pins [dict create]
    place alcent_core xcore 0 0
    lassign $core_outline west south east north

    for {set k 1} {$k <= 7} {incr k} {
        lassign [dict get $array_exports pin in$k] layer x
        lassign [dict get $array_exports pin sense$k] layer sense_x
        hwire metal3 $x $sense_x [expr {$north - 0.3}] 0.6
        top_label in$k metal3 [expr {$x - 0.2}] [expr {$north - 0.6}] [expr {$x + 0.2}] $north
    }

    set y [expr {$south + 1.0}]
    hwire metal2 $core_track_x(inn) $core_track_x(fb) $y 0.4
    foreach net {inn vout fb} {
        via2 $core_track_x($net) $y
    }
    set y [expr {$south + 1.8}]
    hwire metal2 $core_track_x(drive) $core_track_x(outa) $y 0.4
    foreach net {drive outa} {
        via2 $core_track_x($net) $y
    }

    dict for {name place} $core_pins {
        if {$name in {fb inn outa drive}} { continue }
        lassign $place x y
        set half [expr {$name in {vdd vss} ? 0.5 : 0.2}]
        top_label $name metal3 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 0.6}]
    }
    set alcent_ports [dict keys $pins]

    box [expr {$west}]um [expr {$south}]um [expr {$east}]um [expr {$north}]um
    property FIXED_BBOX [box values]
}

# Port classes and uses for the abstracts
proc core_port_kinds {cell names} {
    load $cell
    foreach name $names {
        set class [expr {$name eq "vout" ? "output" : "input"}]
        if {$name in {vdd vss}} { set class inout }
        port $name class $class
        if {$name eq "vdd"} { port $name use power }
        if {$name eq "vss"} { port $name use ground }
    }
}

# ----------------------------------------------------------------------
# Build, in the current folder
# ----------------------------------------------------------------------

if {[catch {
    draw_core
    draw_alcent
    foreach {cell names} [list alcent_core $core_ports alcent $alcent_ports] {
        core_port_kinds $cell $names
    }
    writeall force
    load alcent
    gds write alcent.gds
    foreach cell {alcent_core alcent} {
        load $cell
        lef write $cell.lef -hide
    }
} problem]} {
    puts stderr "alcent_core.tcl: $problem"
    exit 1
}
quit -noprompt

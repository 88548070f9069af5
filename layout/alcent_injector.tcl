# ----------------------------------------------------------------------
# alcent_injector.tcl: drawn test-current injector of the output stage
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] alcent_lib.tcl]

# ----------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------

array set injector_plan {
    width        37.0
    lower_x      12.0
    upper_x      25.6
    switch_x     34.4
    switch_y     12.8
    gate_bar     28.8
    west_tap     {0.5 1.1}
    east_tap     {32.4 33.0}
    centre_tap   {12.45 13.05}
}

# Rows from the south, with a substrate tap strip between rows 2 and 3
set injector_rows {
    D    3.2
    A    6.8
    B    10.4
    B    15.2
    A    18.8
    D    22.4
}

# Rails, both on vss: name, centre, width
set injector_rails {
    vss_south  0.5     1.0
    vss_north  24.8    1.0
}

# Metal3 tracks east of the gate bar
array set injector_track {
    copymid  29.7
    mid      30.6
    inj      31.5
}

# ----------------------------------------------------------------------
# Branches: rows of a lower finger (W=2.5 L=20) and an upper finger
# (W=5 L=1, turned) in series, A the diode M1/M2, B the copy M3/M4
# ----------------------------------------------------------------------

proc injector_branches {} {
    global injector_plan injector_rows injector_track
    set lower_x $injector_plan(lower_x)
    set upper_x $injector_plan(upper_x)
    set bar_x   $injector_plan(gate_bar)
    set lower_left  [strip_x $lower_x 20 -1]
    set lower_right [strip_x $lower_x 20 1]
    set upper_end [expr {$upper_x + 2.345}]
    set pad_x1 [expr {$upper_x + 2.505}]
    set pad_x2 [expr {$upper_x + 2.735}]
    array set lower_name {D xlower_dummy A xm1_ B xm3_}
    array set upper_name {D xupper_dummy A xm2_ B xm4_}

    set k 0
    foreach {role y} $injector_rows {
        device $lower_name($role)$k nfet_01v8 2.5 20 $lower_x $y
        device $upper_name($role)$k nfet_01v8 5 1 $upper_x $y 90
        set source_y [expr {$y - 0.645}]
        set drain_y  [expr {$y + 0.645}]

        # lower source to the west tap, lower drain to the upper source
        rect metal1 [lindex $injector_plan(west_tap) 0] [expr {$y - 0.6}] [expr {$lower_left + 0.115}] [expr {$y - 0.2}]
        rect metal1 [expr {$lower_right - 0.115}] [expr {$y - 0.8}] [expr {$upper_x - 2.4}] [expr {$y - 0.5}]

        switch $role {
            D {
                tie_dummy nfet 2.5 20 $lower_x $y
                rect metal1 [expr {$upper_end - 0.145}] [expr {$y - 0.76}] $pad_x2 [expr {$y + 0.76}]
            }
            A {
                # diode: upper drain and gate on the bar
                rect metal1 [expr {$upper_end - 0.145}] [expr {$y - 0.2}] [expr {$bar_x + 0.2}] [expr {$y + 0.76}]
                via1 $upper_x $source_y
                hwire metal2 $upper_x $injector_track(mid) $source_y 0.3
                via2 $injector_track(mid) $source_y
                lappend ends(mid) $source_y
            }
            B {
                rect metal1 $pad_x1 [expr {$y - 0.3}] [expr {$bar_x + 0.2}] [expr {$y + 0.3}]
                via1 $upper_x $source_y
                hwire metal2 $upper_x $injector_track(copymid) $source_y 0.3
                via2 $injector_track(copymid) $source_y
                lappend ends(copymid) $source_y
                via1 $upper_x $drain_y
                lappend ends(inj) $drain_y
            }
        }
        if {$role ne "D"} {
            set gate [gate_y nfet 2.5 $y]
            via1 $lower_x $gate
            lappend gates $gate
            lappend rows $y
        }
        incr k
    }

    # itest: lower gates on a metal2 track, upper gates on a metal1 bar
    set first [lindex $gates 0]
    set last  [lindex $gates end]
    vwire metal2 $lower_x $first $last 0.3
    rect metal1 [expr {$bar_x - 0.2}] [expr {[lindex $rows 0] - 0.3}] [expr {$bar_x + 0.2}] $last
    hwire metal2 $lower_x $bar_x $last 0.3
    via1 $bar_x $last

    # mid and copymid tracks
    foreach net {mid copymid} {
        vwire metal3 $injector_track($net) [lindex $ends($net) 0] [lindex $ends($net) end] 0.4
    }
    return [list [lindex $gates 1] $ends(inj)]
}

# ----------------------------------------------------------------------
# Idle switch M5 from inj to vpd, gate on idle
# ----------------------------------------------------------------------

proc injector_switch {inj_rows} {
    global injector_plan injector_track
    set x $injector_plan(switch_x)
    set y $injector_plan(switch_y)
    set east $injector_plan(width)
    set inj_x $injector_track(inj)
    set strip_y [expr {$y - 0.155}]
    device xm5 nfet_01v8 0.42 0.15 $x $y

    # inj: both copy drains and the switch source on one track, the
    # lower copy drain carried on to the east edge
    set switch_via [expr {$x - 0.3}]
    via1 $switch_via $strip_y
    hwire metal2 $inj_x $switch_via $strip_y 0.3
    foreach drain_y $inj_rows {
        hwire metal2 $injector_plan(upper_x) $inj_x $drain_y 0.3
    }
    hwire metal2 $inj_x [expr {$east - 0.15}] [lindex $inj_rows 0] 0.3
    foreach via_y [concat $inj_rows $strip_y] {
        via2 $inj_x $via_y
    }
    set low  [tcl::mathfunc::min {*}$inj_rows $strip_y]
    set high [tcl::mathfunc::max {*}$inj_rows $strip_y]
    vwire metal3 $inj_x $low $high 0.4

    # vpd on the drain
    set vpd_via [expr {$x + 1.4}]
    rect metal1 [expr {$x + 0.105}] [expr {$y - 0.365}] $vpd_via [expr {$y + 0.055}]
    via1 $vpd_via $strip_y
    hwire metal2 $vpd_via [expr {$east - 0.15}] $strip_y 0.3

    # idle on the gate
    set idle_y [expr {$y + 1.3}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + 0.215}] [expr {$x + 0.145}] $idle_y
    via1 $x $idle_y
    hwire metal2 $x [expr {$east - 0.15}] $idle_y 0.3

    return [list [lindex $inj_rows 0] $strip_y $idle_y]
}

# ----------------------------------------------------------------------
# Injector
# ----------------------------------------------------------------------

# Leaves the exports in injector_exports, a dict of kind, name and values
# in um: outline (x1 y1 x2 y2 on a 0.5 um grid), rail (layer, centre,
# width) and pin (layer, x, y)
proc draw_injector {} {
    global injector_plan injector_rails pins injector_exports
    load alcent_injector
    set pins [dict create]
    set east $injector_plan(width)

    lassign [injector_branches] itest_y inj_rows
    lassign [injector_switch $inj_rows] inj_y vpd_y idle_y

    # Substrate taps: both rails, a column at each side of the rows and
    # a strip across the lower fingers between the B rows, which keeps
    # every diffusion within 7 um of a tap
    foreach {name centre width} $injector_rails {
        set half [expr {$width / 2.0}]
        rect metal1 0 [expr {$centre - $half}] $east [expr {$centre + $half}]
        ptap 0.3 [expr {$centre - 0.3}] [expr {$east - 0.3}] [expr {$centre + 0.3}]
    }
    set bottom [expr {[lindex $injector_rails 1] - 0.3}]
    set top    [expr {[lindex $injector_rails 4] + 0.3}]
    foreach side {west_tap east_tap} {
        lassign $injector_plan($side) x1 x2
        ptap $x1 $bottom $x2 $top
    }
    lassign $injector_plan(centre_tap) y1 y2
    ptap [lindex $injector_plan(west_tap) 0] $y1 22.0 $y2

    # ports: itest on the west edge, the others on the east edge
    set pin_x [expr {$east - 0.6}]
    hwire metal2 0.15 $injector_plan(lower_x) $itest_y 0.3
    top_label itest metal2 0 [expr {$itest_y - 0.15}] 0.6 [expr {$itest_y + 0.15}]
    foreach name {inj vpd idle} y [list $inj_y $vpd_y $idle_y] {
        top_label $name metal2 $pin_x [expr {$y - 0.15}] $east [expr {$y + 0.15}]
    }
    set centre [lindex $injector_rails 1]
    rect metal2 [expr {$east - 1.6}] [expr {$centre - 0.3}] $east [expr {$centre + 0.3}]
    via1 [expr {$east - 1.3}] $centre
    via1 [expr {$east - 0.5}] $centre
    top_label vss metal2 $pin_x [expr {$centre - 0.3}] $east [expr {$centre + 0.3}]

    # exports for the macro script
    set injector_exports [dict create]
    dict set injector_exports outline alcent_injector [round_out [gds_box alcent_injector] 0.5]
    foreach {name centre width} $injector_rails {
        dict set injector_exports rail $name [list metal1 [um_format $centre] [um_format $width]]
    }
    dict set injector_exports pin $pins
}

# ----------------------------------------------------------------------
# Build, in the current folder
# ----------------------------------------------------------------------

# A macro script sets injector_build to 0 before it sources this file,
# and then calls draw_injector itself
if {![info exists injector_build]} {
    set injector_build 1
}

if {$injector_build} {
    if {[catch {
        draw_injector
        load alcent_injector
        select top cell
        writeall force
        gds write alcent_injector.gds
        write_exports alcent_injector.exports $injector_exports
    } problem]} {
        puts stderr "alcent_injector.tcl: $problem"
        exit 1
    }
    quit -noprompt
}

# ----------------------------------------------------------------------
# alcent_buffer.tcl: drawn output buffer of the output stage
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] alcent_lib.tcl]

# ----------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------

array set buffer_plan {
    width        56.5
    height       27.0
    pair_x0      3.5
    pair_pitch   1.5
    pair_y       12.5
    load_x0      8.0
    load_pitch   5.0
    load_y       2.6
    unit_x0      4.5
    unit_pitch   3.2
    unit_y       23.1
    lift_x       30.0
    pair_well    {1.0 5.5 55.5 19.1}
    supply_well  20.5
}

# Rails along the south and north edges: name, centre, width
set buffer_rails {
    vss    0.5     1.0
    vdd    26.3    1.2
}

# Metal2 lines: pair tracks over the fingers, gate lines above them,
# tail and vdd tracks over the supply row, lines of the load row
array set buffer_line {
    tail      9.0
    mid       11.5
    out       14.0
    in        18.5
    inn       19.3
    unit_tail 22.3
    unit_vdd  23.2
    load_out  2.3
}

# Metal3 risers from the pair down to the load row
array set buffer_riser {
    mid  15.5
    out  22.5
}

# ----------------------------------------------------------------------
# Input pair: M2 (A) and M3 (B) as 16 fingers of W=10 L=0.5 each, in a
# well on tail, rows D ABBA x 8 D from the west
# ----------------------------------------------------------------------

proc buffer_pair {} {
    global buffer_plan buffer_line buffer_riser
    set x0    $buffer_plan(pair_x0)
    set pitch $buffer_plan(pair_pitch)
    set y     $buffer_plan(pair_y)
    set width 10
    set length 0.5
    set fingers 34
    set gy [gate_y pfet $width $y]
    array set gate_net  {A in  B inn}
    array set drain_net {A mid B out}

    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set left  [strip_x $x $length -1]
        set right [strip_x $x $length 1]
        set role [expr {$k == 0 || $k == $fingers - 1 ? "D" : [lindex {A B B A} [expr {($k - 1) % 4}]]}]
        set name [expr {$role eq "D" ? "xpair_dummy$k" : "xpair$k"}]
        device $name pfet_01v8 $width $length $x $y

        # sources on tail
        via1 $left $buffer_line(tail)

        if {$role eq "D"} {
            tie_dummy pfet $width $length $x $y
            continue
        }

        via1 $right $buffer_line($drain_net($role))
        vwire metal1 $x $gy $buffer_line($gate_net($role)) 0.26
        via1 $x $buffer_line($gate_net($role))
        lappend drains($role) $right
        lappend gates($role) $x
    }

    # tracks
    set east $buffer_plan(width)
    set edge [expr {$east - 0.15}]
    hwire metal2 1.8 [expr {$east - 1.8}] $buffer_line(tail) 0.3
    hwire metal2 [lindex $drains(A) 0] [lindex $drains(A) end] $buffer_line(mid) 0.3
    hwire metal2 [lindex $drains(B) 0] $edge $buffer_line(out) 0.3
    hwire metal2 [lindex $gates(A) 0] $edge $buffer_line(in) 0.3
    hwire metal2 [lindex $gates(B) 0] $edge $buffer_line(inn) 0.3

    # Well on tail with a tap ring. The north side is joined on li alone,
    # because the gate risers cross it on metal1.
    lassign $buffer_plan(pair_well) x1 y1 x2 y2
    rect nwell $x1 $y1 $x2 $y2
    set top [expr {$gy + 1.2}]
    ntap 1.5 6.0 [expr {$east - 1.5}] 6.6
    ntap 1.5 6.0 2.1 $top
    ntap [expr {$east - 2.1}] 6.0 [expr {$east - 1.5}] $top
    ntap_li 1.5 [expr {$gy + 0.6}] [expr {$east - 1.5}] $top
    via1 1.8 $buffer_line(tail)
    via1 [expr {$east - 1.8}] $buffer_line(tail)

    # tail up the west side to the supply row
    vwire metal1 1.8 $top $buffer_line(unit_tail) 0.6
    via1 1.8 $buffer_line(unit_tail)
}

# ----------------------------------------------------------------------
# Mirror load: M4 (A, diode) and M5 (B) as two fingers of W=2 L=4 each,
# rows D A B B A D from the west
# ----------------------------------------------------------------------

proc buffer_load {} {
    global buffer_plan buffer_line buffer_riser
    set x0    $buffer_plan(load_x0)
    set pitch $buffer_plan(load_pitch)
    set y     $buffer_plan(load_y)
    set width 2
    set length 4
    set roles {D A B B A D}
    set gy  [gate_y nfet $width $y]
    set top [diff_top nfet $width $y]
    set bottom [expr {$top - $width}]

    for {set k 0} {$k < [llength $roles]} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set left  [strip_x $x $length -1]
        set right [strip_x $x $length 1]
        set role [lindex $roles $k]
        set name [dict get {D xload_dummy A xm4_ B xm5_} $role]$k
        device $name nfet_01v8 $width $length $x $y

        # sources down to the vss rail
        rect metal1 [expr {$left - 0.115}] 0.5 [expr {$left + 0.115}] [expr {$bottom + 0.2}]

        switch $role {
            D {
                tie_dummy nfet $width $length $x $y
                continue
            }
            A {
                rect metal1 [expr {$right - 0.45}] [expr {$top - 0.22}] [expr {$right + 0.115}] [expr {$gy + 0.115}]
            }
            B {
                via1 $right $buffer_line(load_out)
                lappend drains $right
            }
        }
        via1 $x $gy
        lappend gates $x
    }

    # mid on the gate line, out on the drain line
    hwire metal2 [lindex $gates 0] [lindex $gates end] $gy 0.3
    hwire metal2 [lindex $drains 0] [lindex $drains end] $buffer_line(load_out) 0.3

    # risers from the pair tracks
    foreach net {mid out} low [list $gy $buffer_line(load_out)] {
        set x $buffer_riser($net)
        vwire metal3 $x $low $buffer_line($net) 0.4
        via2 $x $low
        via2 $x $buffer_line($net)
    }
}

# ----------------------------------------------------------------------
# Tail sources: M1 as six units of W=2 L=2 between two dummies, M6
# (W=4 L=1) east of them, all in the vdd well
# ----------------------------------------------------------------------

proc buffer_tail {} {
    global buffer_plan buffer_line buffer_rails
    set x0    $buffer_plan(unit_x0)
    set pitch $buffer_plan(unit_pitch)
    set y     $buffer_plan(unit_y)
    set units 8
    set gy [gate_y pfet 2 $y]

    for {set k 0} {$k < $units} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set dummy [expr {$k == 0 || $k == $units - 1}]
        set name [expr {$dummy ? "xunit_dummy$k" : "xm1_$k"}]
        device $name pfet_01v8 2 2 $x $y
        via1 [strip_x $x 2 -1] $buffer_line(unit_vdd)
        if {$dummy} {
            tie_dummy pfet 2 2 $x $y
            continue
        }
        via1 [strip_x $x 2 1] $buffer_line(unit_tail)
        via1 $x $gy
        lappend gates $x
    }

    # M6 on lift
    set x $buffer_plan(lift_x)
    set lift_gate [gate_y pfet 4 $y]
    device xm6 pfet_01v8 4 1 $x $y
    via1 [strip_x $x 1 -1] $buffer_line(unit_vdd)
    via1 [strip_x $x 1 1] $buffer_line(unit_tail)
    via1 $x $lift_gate

    # tracks and gate lines, both gates out to the east edge
    set east $buffer_plan(width)
    set edge [expr {$east - 0.15}]
    hwire metal2 1.8 [strip_x $x 1 1] $buffer_line(unit_tail) 0.3
    hwire metal2 0.8 [strip_x $x 1 -1] $buffer_line(unit_vdd) 0.3
    hwire metal2 [lindex $gates 0] $edge $gy 0.3
    hwire metal2 $x $edge $lift_gate 0.3

    # vdd track up to the rail
    set rail_y [lindex $buffer_rails 4]
    via1 0.8 $buffer_line(unit_vdd)
    vwire metal1 0.8 $buffer_line(unit_vdd) $rail_y 0.4

    # well with its tap under the rail
    rect nwell 0 $buffer_plan(supply_well) $east $buffer_plan(height)
    ntap 0.5 [expr {$rail_y - 0.3}] [expr {$east - 0.5}] [expr {$rail_y + 0.3}]

    return [list $gy $lift_gate]
}

# ----------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------

# Leaves the exports in buffer_exports, a dict of kind, name and values in
# um: outline (x1 y1 x2 y2 on a 0.5 um grid), rail (layer, centre, width)
# and pin (layer, x, y)
proc draw_buffer {} {
    global buffer_plan buffer_rails buffer_line pins buffer_exports
    load alcent_buffer
    set pins [dict create]
    set east $buffer_plan(width)

    buffer_pair
    buffer_load
    lassign [buffer_tail] pbias_y lift_y

    # rails, the south one over a substrate tap
    foreach {name centre width} $buffer_rails {
        set half [expr {$width / 2.0}]
        rect metal1 0 [expr {$centre - $half}] $east [expr {$centre + $half}]
    }
    ptap 0.3 0.2 [expr {$east - 0.3}] 0.8

    # ports on the east edge
    set pin_x [expr {$east - 0.6}]
    foreach {name centre width} $buffer_rails {
        rect metal2 [expr {$east - 1.6}] [expr {$centre - 0.3}] $east [expr {$centre + 0.3}]
        via1 [expr {$east - 1.3}] $centre
        via1 [expr {$east - 0.5}] $centre
        top_label $name metal2 $pin_x [expr {$centre - 0.3}] $east [expr {$centre + 0.3}]
    }
    foreach name {in inn out} {
        set y $buffer_line($name)
        top_label $name metal2 $pin_x [expr {$y - 0.15}] $east [expr {$y + 0.15}]
    }
    foreach name {pbias lift} y [list $pbias_y $lift_y] {
        top_label $name metal2 $pin_x [expr {$y - 0.15}] $east [expr {$y + 0.15}]
    }

    # exports for the macro script
    set buffer_exports [dict create]
    dict set buffer_exports outline alcent_buffer [round_out [gds_box alcent_buffer] 0.5]
    foreach {name centre width} $buffer_rails {
        dict set buffer_exports rail $name [list metal1 [um_format $centre] [um_format $width]]
    }
    dict set buffer_exports pin $pins
}

# ----------------------------------------------------------------------
# Build, in the current folder
# ----------------------------------------------------------------------

# A macro script sets buffer_build to 0 before it sources this file, and
# then calls draw_buffer itself
if {![info exists buffer_build]} {
    set buffer_build 1
}

if {$buffer_build} {
    if {[catch {
        draw_buffer
        load alcent_buffer
        select top cell
        writeall force
        gds write alcent_buffer.gds
        write_exports alcent_buffer.exports $buffer_exports
    } problem]} {
        puts stderr "alcent_buffer.tcl: $problem"
        exit 1
    }
    quit -noprompt
}

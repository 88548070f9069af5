# ----------------------------------------------------------------------
# alcent_array.tcl: drawn input cell and seven-cell array
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] alcent_lib.tcl]

# ----------------------------------------------------------------------
# Cell floorplan (um)
# ----------------------------------------------------------------------

set pitch 40.0
set tapx  20.0

# Buses, bottom to top: name, centre, width; the shield keeps fb off nbias
set buses {
    vdd    72.75 1.5
    outa   74.30 0.6
    outb   75.40 0.6
    fb     76.50 0.6
    shield 77.60 0.6
    nbias  78.70 0.6
    vpd    79.80 0.6
    inj    80.90 0.6
    clamp  82.00 0.6
    vss    83.55 1.5
}
foreach {name centre width} $buses { set bus_y($name) $centre }

# Metal1 rails along the south and north edges: name, centre, width
set rails {
    vss    0.5    1.0
    vdd    126.4  1.4
}

# Vertical metal3 tracks of the pair block
array set track_x {
    tail 1.855  mida 12.8  midb 13.8  outa 23.0  outb 25.0
    pos  31.0   fb   32.0  vdd  34.0  vss  36.0
}

# Vertical metal3 tracks above the buses: the per-cell pins, the bias
# feeds and a vpd track at the east margin
array set upper_x {
    vdd    0.6    in     10.8   sense  11.8   strap  12.85
    vpd    19.9   mir    23.745 out    28.945 nbias  30.7
    clamp  35.2   shield 38.75  inj    8.5
}

# Metal2 lanes between the vss bus and the NMOS row
set sel_lane 84.75
set vpd_lane 85.45

# The select leaves its lane southward on a metal3 track at the east
# margin, past the pair block to the divider edge, so that it never runs
# beside in, sense or the follower gate. The vdd track of the next cell
# runs the full height and screens it from that cell's tail track.
set sel_x 39.55

# Upper n-well from this height to the top of the cell
set well_bottom 103.3
set cell_height 127.5

# ----------------------------------------------------------------------
# Pair block: lower fingers W=10 L=10 and cascode fingers W=15 L=0.6,
# rows D A B B A D from the bottom
# ----------------------------------------------------------------------

proc draw_pair {} {
    global track_x bus_y tapx pitch
    set lower_x   7.0
    set cascode_x 22.0
    set rows {D A B B A D}
    set row_pitch 11.2
    set row0 8.0
    array set gate_net {A pos B fb}
    array set mid_net  {A mida B midb}
    array set out_net  {A outa B outb}

    set lower_left  [strip_x $lower_x 10 -1]
    set lower_right [strip_x $lower_x 10 1]
    for {set k 0} {$k < 6} {incr k} {
        set y [expr {$row0 + $k * $row_pitch}]
        set side [lindex $rows $k]
        set gy [gate_y pfet 10 $y]
        device xlower$k pfet_01v8 10 10 $lower_x $y
        device xcascode$k pfet_01v8 15 0.6 $cascode_x $y 90

        # lower drain to cascode source
        rect metal1 [expr {$lower_right - 0.115}] [expr {$y - 0.65}] 14.6 [expr {$y - 0.25}]

        if {$side eq "D"} {
            # dummy: every terminal on vdd
            rect metal1 [expr {$lower_left - 0.115}] [expr {$y + 4.6}] [expr {$lower_left + 0.45}] [expr {$gy + 0.115}]
            rect metal1 [expr {$lower_right - 0.45}] [expr {$y + 4.6}] [expr {$lower_right + 0.115}] [expr {$gy + 0.115}]
            rect metal1 29.0 [expr {$y - 0.56}] 29.755 [expr {$y + 0.56}]
            via1 29.85 $y
            hwire metal2 29.85 $track_x(vdd) $y 0.3
            via2 $track_x(vdd) $y
            continue
        }

        via12 $lower_left $y
        via12 $track_x($mid_net($side)) [expr {$y - 0.45}]
        via12 $track_x($out_net($side)) [expr {$y + 0.445}]

        # gates of both fingers to the pos or fb track
        set gx $track_x($gate_net($side))
        via1 11.0 $gy
        hwire metal2 11.0 $gx $gy 0.3
        via2 $gx $gy
        via1 29.85 $y
        hwire metal2 29.85 $gx $y 0.3
        via2 $gx $y
    }

    # tracks
    set y1 [expr {$row0 + $row_pitch}]
    set y2 [expr {$row0 + 2 * $row_pitch}]
    set y3 [expr {$row0 + 3 * $row_pitch}]
    set y4 [expr {$row0 + 4 * $row_pitch}]
    vwire metal3 $track_x(mida) [expr {$y1 - 0.45}] [expr {$y4 - 0.45}] 0.4
    vwire metal3 $track_x(midb) [expr {$y2 - 0.45}] [expr {$y3 - 0.45}] 0.4

    # tracks to the buses and the pos pin
    vwire metal3 $track_x(tail) $y1 [expr {$bus_y(vss) + 2.0}] 0.4
    foreach net {outa outb fb vdd} first [list $y1 $y2 $y2 $row0] {
        set start [expr {$net eq "fb" || $net eq "vdd" ? $first : $first + 0.445}]
        vwire metal3 $track_x($net) $start $bus_y($net) 0.4
        via2 $track_x($net) $bus_y($net)
    }
    vwire metal3 $track_x(pos) 1.5 [gate_y pfet 10 $y4] 0.4
    via2 $track_x(pos) 1.5
    hwire metal2 $track_x(pos) $tapx 1.5 0.5
    vwire metal2 $tapx 0.25 1.5 0.5

    # n-well with its tap under the vdd bus
    rect nwell 0 2.0 $pitch 72.8
    ntap 0.5 70.5 39.5 71.1
    ntap 0.4 2.5 1.0 71.1
    ntap 38.6 2.5 39.2 71.1
    ntap_li 13.0 2.5 13.6 71.1
    rect metal1 0.5 70.6 39.5 73.3
    for {set x 1.0} {$x < 39.2} {set x [expr {$x + 1.0}]} {
        pad via1 $x $bus_y(vdd) 0.26
    }
}

proc draw_buses {} {
    global buses pitch
    foreach {name centre width} $buses {
        set half [expr {$width / 2.0}]
        rect metal2 0 [expr {$centre - $half}] $pitch [expr {$centre + $half}]
    }
}

proc draw_rails {} {
    global rails pitch
    foreach {name centre width} $rails {
        set half [expr {$width / 2.0}]
        rect metal1 0 [expr {$centre - $half}] $pitch [expr {$centre + $half}]
    }
}

# ----------------------------------------------------------------------
# Follower: 1:5 PMOS mirror in the upper well, NMOS Mf below it
# ----------------------------------------------------------------------

# Mirror slots from the bottom, between two end dummies: outputs at 1 2 3
# 6 8 and the diode M2 at 4, their common centroid, with dummies at 5 and 7
proc draw_follower {} {
    global track_x upper_x well_bottom
    set x 7.5
    set left  [strip_x $x 3 -1]
    set right [strip_x $x 3 1]
    set roles {dummy tail tail tail diode dummy tail dummy tail dummy}
    set row_pitch 1.9
    set row0 [expr {$well_bottom + 3.7}]
    set tails {}
    set gates {}
    for {set j 0} {$j < [llength $roles]} {incr j} {
        set y [expr {$row0 + $row_pitch * $j}]
        set gy [gate_y pfet 1 $y]
        device xmirror$j pfet_01v8 1 3 $x $y
        # sources on the vdd line at the right
        rect metal1 [expr {$right - 0.115}] [expr {$y - 0.4}] 12.0 $y
        set role [lindex $roles $j]
        switch $role {
            dummy {
                tie_dummy pfet 1 3 $x $y
                continue
            }
            tail {
                rect metal1 3.0 [expr {$y - 0.4}] [expr {$left + 0.115}] $y
                lappend tails $y
            }
            diode {
                rect metal1 [expr {$left - 0.115}] [expr {$y - 0.4}] [expr {$x + 0.2}] $y
                via1 $x [expr {$y - 0.2}]
                set diode_gate $gy
            }
        }
        via1 $x $gy
        lappend gates $gy
    }
    set last_row [expr {$row0 + $row_pitch * ([llength $roles] - 1)}]
    set first [lindex $tails 0]
    set last  [lindex $tails end]
    vwire metal1 3.2 [expr {$first - 0.2}] [expr {$last - 0.2}] 0.4
    rect metal1 11.6 [expr {$well_bottom + 0.5}] 12.0 $last_row

    # Gates joined on metal2, which passes over the inner dummies, whose
    # gates are on vdd
    vwire metal2 $x [lindex $gates 0] [lindex $gates end] 0.3

    # tail from the pair track
    set tail_y [expr {$first - 0.2}]
    vwire metal3 $track_x(tail) 82.0 $tail_y 0.4
    via2 $track_x(tail) $tail_y
    hwire metal2 $track_x(tail) 3.2 $tail_y 0.3
    via1 3.2 $tail_y

    # Mf: drain to the mirror diode, source on in, gate on out
    set follower_y 88.0
    device xfollower nfet_01v8 0.42 10 $x $follower_y
    set nleft [strip_x $x 10 -1]
    set drain_y [expr {$follower_y - 0.155}]
    via1 $nleft $drain_y
    hwire metal2 $nleft 5.5 $drain_y 0.3
    vwire metal2 5.5 $drain_y $diode_gate 0.3
    hwire metal2 5.5 $x $diode_gate 0.3
    rect metal1 11.8 [expr {[gate_y nfet 0.42 $follower_y] - 0.115}] 12.2 89.4
    via1 12.0 89.2
}

# ----------------------------------------------------------------------
# Test switch from inj to in, gate on the select lane
# ----------------------------------------------------------------------

proc draw_switch {} {
    global bus_y upper_x sel_lane
    set switch_y 86.4
    device xswitch nfet_01v8 0.42 1 10.0 $switch_y 180
    set strip_y [expr {$switch_y + 0.155}]

    # inj down to its bus
    via1 9.355 $strip_y
    hwire metal2 $upper_x(inj) 9.355 $strip_y 0.3
    via2 $upper_x(inj) $strip_y
    vwire metal3 $upper_x(inj) $bus_y(inj) $strip_y 0.4
    via2 $upper_x(inj) $bus_y(inj)

    # gate down to the select lane
    rect metal1 9.8 [expr {$sel_lane - 0.2}] 10.2 [expr {[gate_y_down nfet 0.42 $switch_y] + 0.115}]
    via1 10.0 $sel_lane

    # in joins the follower source and the in track
    rect metal1 10.53 86.6 12.76 87.0
    rect metal1 12.53 86.6 12.76 87.7
    via12 $upper_x(in) 86.8
}

# ----------------------------------------------------------------------
# Op-amp: NMOS row D M1 M2 D with the tail M5 beside it, PMOS load column
# D M3 M4 D in the upper well, MIM C1 over the upper well
# ----------------------------------------------------------------------

proc draw_opamp {} {
    global bus_y upper_x vpd_lane well_bottom
    set nmos_y 88.2
    set names {xdummy_l xm1 xm2 xdummy_r}
    set xs {16.4 21.6 26.8 32.0}
    foreach name $names x $xs {
        device $name nfet_01v8 4 4 $x $nmos_y
    }
    set pair_gate [gate_y nfet 4 $nmos_y]

    # dummies on vss
    foreach x {16.4 32.0} {
        tie_dummy nfet 4 4 $x $nmos_y
        foreach side {-1 1} {
            set sx [strip_x $x 4 $side]
            rect metal1 [expr {$sx - 0.115}] 85.3 [expr {$sx + 0.115}] [expr {$nmos_y - 1.5}]
        }
    }

    # tail: M1 and M2 sources and the M5 drain
    set tail_x 36.9
    set tail_y 87.3
    device xm5 nfet_01v8 1 4 $tail_x $tail_y
    set tail_line 87.15
    foreach sx [list [strip_x 21.6 4 -1] [strip_x 26.8 4 -1] [strip_x $tail_x 4 -1]] {
        via1 $sx $tail_line
    }
    hwire metal2 [strip_x 21.6 4 -1] [strip_x $tail_x 4 -1] $tail_line 0.3
    set m5_source [strip_x $tail_x 4 1]
    rect metal1 [expr {$m5_source - 0.115}] 85.3 [expr {$m5_source + 0.115}] $tail_y

    # M5 gate to nbias
    set tail_gate [gate_y nfet 1 $tail_y]
    via1 37.5 $tail_gate
    hwire metal2 $upper_x(nbias) 37.5 $tail_gate 0.3
    via2 $upper_x(nbias) $tail_gate

    # M1 drain (mir) and M2 drain (out) up on metal3
    via12 $upper_x(mir) 88.2
    via12 $upper_x(out) 89.2

    # vpd on the M1 gate
    via1 $upper_x(vpd) [expr {$pair_gate + 0.13}]
    via2 $upper_x(vpd) [expr {$pair_gate + 0.13}]
    vwire metal3 $upper_x(vpd) $vpd_lane [expr {$pair_gate + 0.13}] 0.4
    via2 $upper_x(vpd) $vpd_lane

    # sense line past the M2 gate to the assist
    rect metal1 26.6 [expr {$pair_gate - 0.115}] 27.0 91.2
    via1 26.8 91.0
    via2 $upper_x(sense) 91.0
    hwire metal2 $upper_x(sense) 32.4 91.0 0.3

    # out to the follower gate
    hwire metal2 12.0 $upper_x(out) 89.2 0.3

    # loads: sources on the vdd line at the left, M3 a diode
    set load_x 20.0
    set rows {dummy m3 m4 dummy}
    set load_left  [strip_x $load_x 8 -1]
    set load_right [strip_x $load_x 8 1]
    for {set k 0} {$k < 4} {incr k} {
        set y [expr {$well_bottom + 3.1 + 3.4 * $k}]
        set role [lindex $rows $k]
        set name [expr {$role eq "dummy" ? "xload_dummy$k" : "x$role"}]
        device $name pfet_01v8 2 8 $load_x $y
        rect metal1 14.7 [expr {$y - 0.4}] [expr {$load_left + 0.115}] $y
        set gy($role) [gate_y pfet 2 $y]
        set row_y($role) $y
        if {$role eq "dummy"} {
            tie_dummy pfet 2 8 $load_x $y
        }
    }
    vwire metal1 14.9 [expr {$well_bottom + 0.5}] [expr {$well_bottom + 3.1 + 3.4 * 3}] 0.4

    # M3 drain to its gate, mir from the NMOS row
    set m3_top [diff_top pfet 2 $row_y(m3)]
    rect metal1 [expr {$load_right - 0.5}] [expr {$m3_top - 0.22}] [expr {$load_right + 0.115}] [expr {$gy(m3) + 0.115}]
    via2 $upper_x(mir) 102.1
    vwire metal3 $upper_x(mir) 88.2 102.1 0.4
    vwire metal2 $upper_x(mir) 102.1 $gy(m3) 0.3
    via1 $upper_x(mir) $gy(m3)
    rect metal1 [expr {$load_x - 0.2}] [expr {$gy(m3) - 0.115}] [expr {$load_x + 0.2}] [expr {$gy(m4) + 0.115}]

    # out to the M4 drain and the MIM top plate
    set out_y [expr {$row_y(m4) - 0.4}]
    vwire metal3 $upper_x(out) 89.2 102.1 0.4
    via2 $upper_x(out) 102.1
    vwire metal2 $upper_x(out) 102.1 $out_y 0.3
    hwire metal2 $upper_x(strap) $upper_x(out) $out_y 0.3
    via1 $load_right $out_y

    # C1: top plate (metal4) to out on the left, bottom plate (metal3) to
    # vss; both straps follow the plate size, so that another size still
    # connects
    set cap_size 22
    set cap_x 26.2
    set cap_y 114.7
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_size l $cap_size]
    place $cap xc1 $cap_x $cap_y
    rect metal4 [expr {$upper_x(strap) - 0.25}] [expr {$cap_y - 0.25}] $cap_x [expr {$cap_y + 0.25}]
    via3 $upper_x(strap) $cap_y
    via2 $upper_x(strap) $cap_y
    vwire metal2 $upper_x(strap) $out_y $cap_y 0.3
    set plate_left [expr {$cap_x - $cap_size / 2.0 - 0.93}]
    set plate_bottom [expr {$cap_y - $cap_size / 2.0 - 0.2}]
    rect metal3 $plate_left $bus_y(vss) [expr {$plate_left + 1.0}] [expr {$plate_bottom + 1.0}]
    via2 [expr {$plate_left + 0.5}] $bus_y(vss)
}

# ----------------------------------------------------------------------
# Slew assist: NMOS units of W=1 L=4 in rows of four fingers, M1 M2
# beside them, PMOS column D M20 M19 M21 D above, M22 in its own well
# ----------------------------------------------------------------------

proc draw_assist {} {
    global bus_y upper_x well_bottom
    set unit_x 21.5
    set fingers 4
    set finger_pitch 4.29
    set rows {common common common ref}

    # unit rows: sources down to a vss rail, drains on a metal2 line,
    # gates on a bar up to the nbias track
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {93.0 + 2.7 * $r}]
        device xunits$r nfet_01v8 1 4 $unit_x $y 0 $fingers
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [expr {$unit_x + ($k - $fingers / 2.0) * $finger_pitch}]
            if {$k % 2 == 0} {
                rect metal1 [expr {$sx - 0.115}] [expr {$y - 1.45}] [expr {$sx + 0.115}] [expr {$y - 0.5}]
            } else {
                via1 $sx [expr {$y - 0.15}]
                lappend drains($r) $sx
            }
        }
        rect metal1 [expr {$unit_x - 8.695}] [expr {$y - 1.45}] 31.3 [expr {$y - 1.05}]
        rect metal1 [expr {$unit_x - 8.415}] [expr {$y + 0.505}] [expr {$upper_x(nbias) + 0.2}] [expr {$y + 0.85}]
        via12 $upper_x(nbias) [expr {$y + 0.68}]
        set row_y($r) $y
    }
    vwire metal3 $upper_x(nbias) $bus_y(nbias) [expr {$row_y(3) + 0.68}] 0.4
    via2 $upper_x(nbias) $bus_y(nbias)
    # rails to vss through the right-hand dummy's gate, and up to a
    # substrate tap under the upper well, which keeps every NMOS of the
    # assist within the latch-up distance of a tap
    rect metal1 31.05 90.3 31.3 102.85
    ptap 1.5 102.25 34.8 102.85

    # common: three rows joined at the right, on to the M1 and M2 sources
    set assist1_x 32.4
    set assist2_x 34.3
    for {set r 0} {$r < 3} {incr r} {
        set line [expr {$row_y($r) - 0.15}]
        set end [expr {$r == 1 ? [strip_x $assist2_x 1 -1] : 28.4}]
        hwire metal2 [lindex $drains($r) 0] $end $line 0.3
    }
    vwire metal2 28.4 [expr {$row_y(0) - 0.15}] [expr {$row_y(2) - 0.15}] 0.3
    set common_line [expr {$row_y(1) - 0.15}]

    # ref: the top row up to the PMOS diode
    set ref_line [expr {$row_y(3) - 0.15}]
    hwire metal2 [lindex $drains(3) 0] 31.5 $ref_line 0.3

    # M1 (sense) and M2 (vpd) side by side, sources on the left, both
    # turned: the gates are contacted at the bottom, away from the trip
    # exit, so that sense never runs beside trip. Source and drain contacts
    # cover a quarter of the width, centred (diffcov 25), which keeps the
    # trip strip's li and metal1 off most of the M1 gate.
    set assist_y 95.6
    set coverage {diffcov 25 viasrc 25 viadrn 25}
    device xassist1 nfet_01v8 4 1 $assist1_x $assist_y 180 1 {*}$coverage
    device xassist2 nfet_01v8 4 1 $assist2_x $assist_y 180 1 {*}$coverage
    set assist_gate [gate_y_down nfet 4 $assist_y]
    set assist_top  [expr {2 * $assist_y - [diff_top nfet 4 $assist_y] + 4}]
    # drain exit in the contact's upper half, clear of the common line
    set drain_exit [expr {$assist_y + [shift_of nfet] + 0.3}]
    via1 [strip_x $assist1_x 1 -1] $common_line
    via1 [strip_x $assist2_x 1 -1] $common_line

    # M1 gate down to the sense line
    rect metal1 [expr {$assist1_x - 0.15}] 90.8 [expr {$assist1_x + 0.15}] $assist_gate
    via1 $assist1_x 91.0

    # M2 gate across to the vpd track
    via1 $assist2_x $assist_gate
    hwire metal2 $assist2_x $upper_x(shield) $assist_gate 0.3
    via2 $upper_x(shield) $assist_gate

    # M2 drain up to the vdd tap of the upper well
    set m2_drain [strip_x $assist2_x 1 1]
    via1 $m2_drain $drain_exit
    vwire metal2 $m2_drain $drain_exit [expr {$assist_top - 0.3}] 0.3
    via1 $m2_drain [expr {$assist_top - 0.3}]
    rect metal1 [expr {$m2_drain - 0.2}] [expr {$assist_top - 0.55}] 35.4 $assist_top
    rect metal1 35.1 [expr {$assist_top - 0.55}] 35.4 [expr {$well_bottom + 1.0}]

    # M22 in a well of its own on the gate net. The well spans the pair
    # 3.1 um north of it, so that M1 and M2 see the same well edges, and
    # nothing else lies within 3 um of the pair.
    set clamp_x 33.35
    set clamp_y 101.37
    set tap_y   101.45
    device xclamp pfet_01v8 0.42 0.15 $clamp_x $clamp_y 0 1 topc 0 viadrn 0
    rect nwell 31.6 [expr {$assist_top + 3.1}] 35.1 101.95
    ntap 31.85 [expr {$tap_y - 0.3}] 32.45 [expr {$tap_y + 0.3}]

    # Drain joined to the well tap on li, then to the out line over the
    # substrate tap; metal3 stays 1.3 um off the MIM bottom plate.
    rect locali 32.3 [expr {$clamp_y - 0.1}] [strip_x $clamp_x 0.15 -1] [expr {$clamp_y + 0.1}]
    via1 32.15 $tap_y
    vwire metal2 32.15 $tap_y 103.2 0.3
    via1 32.15 103.2
    hwire metal1 $upper_x(out) 32.15 103.2 0.3
    via1 $upper_x(out) 103.2

    # source to the clamp track
    rect metal1 [strip_x $clamp_x 0.15 1] [expr {$clamp_y - 0.21}] 34.1 [expr {$clamp_y + 0.21}]
    via1 33.9 $clamp_y
    hwire metal2 33.9 $upper_x(clamp) $clamp_y 0.3
    via2 $upper_x(clamp) $clamp_y
    vwire metal3 $upper_x(clamp) $bus_y(clamp) $clamp_y 0.4
    via2 $upper_x(clamp) $bus_y(clamp)

    # Gate led south out of the well to a contact of its own; the poly and
    # metal of trip stay off the well, which is on the gate net.
    set head_y 99.5
    rect poly [expr {$clamp_x - 0.075}] $head_y [expr {$clamp_x + 0.075}] [expr {$clamp_y - 0.3}]
    pad poly $clamp_x $head_y 0.33
    pad polycont $clamp_x $head_y 0.17
    pad locali $clamp_x $head_y 0.33
    pad mcon $clamp_x $head_y 0.17
    via1 $clamp_x $head_y

    # trip: M1 drain, M22 gate, M20 and M21 drains, on metal2 below the
    # M22 well and then up the east side
    set trip_x 36.3
    set trip_y 98.2
    via1 [strip_x $assist1_x 1 1] $drain_exit
    vwire metal2 [strip_x $assist1_x 1 1] $drain_exit $trip_y 0.3
    hwire metal2 [strip_x $assist1_x 1 1] $trip_x $trip_y 0.3
    vwire metal2 $clamp_x $trip_y $head_y 0.3

    # PMOS column: drains on the trip line at the left, sources on a vdd
    # line under the select track, which it shields from trip
    set cx 37.5
    set vdd_x 39.3
    set roles {dummy m20 m19 m21 dummy}
    set left  [strip_x $cx 1 -1]
    set right [strip_x $cx 1 1]
    set row0 [expr {$well_bottom + 2.0}]
    for {set j 0} {$j < 5} {incr j} {
        set y [expr {$row0 + 2.0 * $j}]
        set role [lindex $roles $j]
        set name [expr {$role eq "dummy" ? "xref_dummy$j" : "x$role"}]
        device $name pfet_01v8 1 1 $cx $y
        rect metal1 [expr {$right - 0.115}] [expr {$y - 0.4}] [expr {$vdd_x + 0.2}] $y
        switch $role {
            dummy { tie_dummy pfet 1 1 $cx $y }
            m19   { rect metal1 [expr {$left - 0.115}] [expr {$y - 0.4}] [expr {$cx + 0.2}] $y }
            default { rect metal1 [expr {$trip_x - 0.2}] [expr {$y - 0.4}] [expr {$left + 0.115}] $y }
        }
        set column_y($role) $y
    }
    vwire metal1 $vdd_x [expr {$well_bottom + 0.5}] [expr {$row0 + 8.0}] 0.4
    rect metal1 [expr {$cx - 0.2}] [expr {[gate_y pfet 1 $column_y(m20)] - 0.115}] \
        [expr {$cx + 0.2}] [expr {[gate_y pfet 1 $column_y(m21)] + 0.115}]
    rect metal1 [expr {$trip_x - 0.2}] [expr {$column_y(m20) - 0.4}] [expr {$trip_x + 0.2}] $column_y(m21)
    vwire metal2 $trip_x $trip_y [expr {$column_y(m20) - 0.2}] 0.3
    via1 $trip_x [expr {$column_y(m20) - 0.2}]

    # ref up from the unit row to the diode gate
    set ref_gate [gate_y pfet 1 $column_y(m19)]
    vwire metal2 31.5 $ref_line $ref_gate 0.3
    hwire metal2 31.5 $cx $ref_gate 0.3
    via1 $cx $ref_gate
}

# ----------------------------------------------------------------------
# Input cell
# ----------------------------------------------------------------------

proc draw_cell {} {
    global bus_y track_x upper_x pitch cell_height well_bottom sel_lane vpd_lane sel_x
    draw_buses
    draw_pair
    draw_follower
    draw_switch
    draw_opamp
    draw_assist
    draw_rails

    # substrate taps: south edge, and under the lanes for the NMOS rows;
    # the tap leaves a gap for the switch gate
    ptap 0.3 0.2 [expr {$pitch - 0.3}] 0.8
    vwire metal3 $track_x(vss) 0.5 $bus_y(vss) 0.4
    via12 $track_x(vss) 0.5
    via2 $track_x(vss) $bus_y(shield)
    via2 $track_x(vss) $bus_y(vss)
    foreach {x1 x2} {1.5 9.5 10.5 39.3} {
        ptap $x1 84.9 $x2 85.5
        rect metal1 $x1 83.0 $x2 85.5
    }
    for {set x 2.0} {$x < 38.2} {set x [expr {$x + 1.0}]} {
        if {abs($x - 10.0) < 1.0} { continue }
        pad via1 $x $bus_y(vss) 0.26
    }

    # select lane, then south to the cell edge
    hwire metal2 10.0 $sel_x $sel_lane 0.3
    via2 $sel_x $sel_lane
    rect metal3 [expr {$sel_x - 0.2}] 0 [expr {$sel_x + 0.2}] [expr {$sel_lane + 0.2}]

    # vpd lane
    hwire metal2 1.5 $upper_x(shield) $vpd_lane 0.3
    via2 $upper_x(shield) $vpd_lane
    via2 $upper_x(shield) $bus_y(vpd)

    # upper n-well with its taps, strapped to the vdd bus
    rect nwell 0 $well_bottom $pitch $cell_height
    ntap 0.5 [expr {$well_bottom + 0.4}] [expr {$pitch - 0.5}] [expr {$well_bottom + 1.0}]
    ntap_li 12.6 [expr {$well_bottom + 0.4}] 13.2 [expr {$cell_height - 1.0}]
    ntap 0.5 [expr {$cell_height - 1.6}] [expr {$pitch - 0.5}] [expr {$cell_height - 1.0}]
    rect metal1 11.6 [expr {$well_bottom + 0.5}] 12.0 [expr {$cell_height - 1.0}]
    vwire metal3 $upper_x(vdd) 0.5 [expr {$cell_height - 1.1}] 0.8
    via2 $upper_x(vdd) $bus_y(vdd)
    via12 $upper_x(vdd) [expr {$cell_height - 1.1}]

    # in and sense to the top edge, a vpd track at the east margin
    vwire metal3 $upper_x(in) 86.8 [expr {$cell_height - 0.2}] 0.4
    vwire metal3 $upper_x(sense) 91.0 [expr {$cell_height - 0.2}] 0.4
    vwire metal3 $upper_x(shield) $bus_y(vpd) [expr {$cell_height - 0.2}] 0.4
}

# ----------------------------------------------------------------------
# Divider drawing helpers (um, snapped to the 5 nm grid)
# ----------------------------------------------------------------------

proc divider_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc divider_rect {layer x1 y1 x2 y2} {
    set x1 [divider_snap $x1]
    set y1 [divider_snap $y1]
    set x2 [divider_snap $x2]
    set y2 [divider_snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc divider_via1 {x y} {
    divider_rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    divider_rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    divider_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc divider_label {name layer x1 y1 x2 y2} {
    box values [divider_snap $x1]um [divider_snap $y1]um [divider_snap $x2]um [divider_snap $y2]um
    label $name c $layer
    port make
}

# p-tap side of the vss ring
proc divider_ptap {x1 y1 x2 y2} {
    divider_rect psubdiff $x1 $y1 $x2 $y2
    divider_rect locali $x1 $y1 $x2 $y2
    divider_rect metal1 $x1 $y1 $x2 $y2
    divider_rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    divider_rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# ----------------------------------------------------------------------
# Divider strip
# ----------------------------------------------------------------------
# Draws cell alcent_divider below y = 0: eight units of 200 um of
# res_high_po (W = 0.35 um), a dummy at each end, with tap p_k on a metal2
# stub whose top end is centred at x = (k - 1) * pitch + tapx, y = 0.
# Returns the lo and hi pads and the vss ties as a dict of boxes (um).

proc alcent_divider_strip {pitch tapx} {
    set units     8
    set length    200.0
    set leg_pitch 0.83
    set leg_width 0.35
    set ring      0.6
    set clear     1.5
    set band      0.5

    # Legs a unit: the longest that leave 10 um of the pitch for the tap
    # straps and the ties, at most 20 so that the contacts stay near 4
    # percent of a segment
    set legs 0
    foreach count {20 16 10 8 4 2} {
        if {($count - 1) * $leg_pitch + $leg_width + 10.0 <= $pitch} {
            set legs $count
            break
        }
    }
    if {$legs == 0} {
        error "alcent_divider_strip: pitch $pitch um is too small"
    }
    set leg_length [expr {$length / $legs}]
    set group [expr {($legs - 1) * $leg_pitch + $leg_width}]
    set height [expr {$leg_length + 4.16}]

    load alcent_divider
    box values 0 0 0 0

    # Strip outline
    set left  [expr {$tapx - $pitch}]
    set right [expr {$tapx + ($units - 1) * $pitch}]
    set ring_top    -1.2
    set cell_top    [expr {$ring_top - $ring - $clear}]
    set cell_bottom [expr {$cell_top - $height}]
    set ring_bottom [expr {$cell_bottom - $clear - $ring}]
    set centre_y    [expr {($cell_top + $cell_bottom) / 2.0}]
    set top_band    [expr {$centre_y + $leg_length / 2.0 + 1.0}]
    set bottom_band [expr {$centre_y - $leg_length / 2.0 - 1.0}]

    # Units, the legs of each centred in its pitch
    set leg_x {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set unit_left [expr {$left + $unit * $pitch}]
        set group_left [divider_snap [expr {$unit_left + ($pitch - $group) / 2.0}]]
        box values ${group_left}um [divider_snap $cell_bottom]um ${group_left}um [divider_snap $cell_bottom]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xunit$unit \
            l $leg_length nx $legs guard 0
        set xs {}
        for {set leg 0} {$leg < $legs} {incr leg} {
            lappend xs [expr {$group_left + $leg_width / 2.0 + $leg * $leg_pitch}]
        }
        lappend leg_x $xs
    }

    # Working units in series: bottom straps join legs 1-2, 3-4, ..., top
    # straps join legs 2-3, 4-5, ..., so each unit starts and ends on top
    set half [expr {$band / 2.0}]
    for {set unit 1} {$unit < $units - 1} {incr unit} {
        set xs [lindex $leg_x $unit]
        for {set leg 0} {$leg < $legs - 1} {incr leg} {
            set band_y [expr {$leg % 2 == 0 ? $bottom_band : $top_band}]
            divider_rect metal1 [expr {[lindex $xs $leg] - 0.125}] [expr {$band_y - $half}] \
                [expr {[lindex $xs [expr {$leg + 1}]] + 0.125}] [expr {$band_y + $half}]
        }
    }

    # End dummies: every leg shorted, top and bottom, to its end node
    set pads [dict create]
    foreach unit [list 0 [expr {$units - 1}]] node {lo hi} {
        set xs [lindex $leg_x $unit]
        set first [expr {[lindex $xs 0] - 0.125}]
        set last  [expr {[lindex $xs end] + 0.125}]
        if {$node eq "lo"} {
            set bar_left  [expr {$first - 3.0}]
            set bar_right [expr {$first - 1.0}]
        } else {
            set bar_left  [expr {$last + 1.0}]
            set bar_right [expr {$last + 3.0}]
        }
        divider_rect metal1 [expr {min($first, $bar_left)}] [expr {$top_band - $half}] \
            [expr {max($last, $bar_right)}] [expr {$top_band + $half}]
        divider_rect metal1 [expr {min($first, $bar_left)}] [expr {$bottom_band - $half}] \
            [expr {max($last, $bar_right)}] [expr {$bottom_band + $half}]
        divider_rect metal1 $bar_left [expr {$bottom_band - $half}] $bar_right [expr {$top_band + $half}]

        # Reference pad over the bar
        set pad_x [expr {($bar_left + $bar_right) / 2.0}]
        set pad [list [expr {$pad_x - 1.0}] [expr {$top_band - 2.0}] \
            [expr {$pad_x + 1.0}] $top_band]
        divider_rect metal2 {*}$pad
        divider_rect via1 [expr {$pad_x - 0.5}] [expr {$top_band - 1.5}] \
            [expr {$pad_x + 0.5}] [expr {$top_band - 0.5}]
        divider_label $node metal2 {*}$pad
        dict set pads $node [lmap value $pad {divider_snap $value}]
    }

    # Taps: a top strap across each unit boundary, a metal2 stub up to y = 0
    for {set tap 1} {$tap < $units} {incr tap} {
        set from [lindex $leg_x [expr {$tap - 1}] end]
        set to   [lindex $leg_x $tap 0]
        set tap_x [expr {($tap - 1) * $pitch + $tapx}]
        divider_rect metal1 [expr {$from - 0.125}] [expr {$top_band - $half}] \
            [expr {$to + 0.125}] [expr {$top_band + $half}]
        divider_rect metal2 [expr {$tap_x - 0.25}] [expr {$top_band - $half}] \
            [expr {$tap_x + 0.25}] 0
        divider_via1 $tap_x $top_band
        divider_label p$tap metal2 [expr {$tap_x - 0.25}] -0.5 [expr {$tap_x + 0.25}] 0
    }

    # Metal1 ties of p1 to lo and p7 to hi, 2 um by 0.5 um each, as in the
    # schematic, because the tap and its reference are one node
    divider_rect rmetal1 [expr {$tapx - 4.0}] [expr {$top_band - $half}] \
        [expr {$tapx - 2.0}] [expr {$top_band + $half}]
    set tap_x [expr {($units - 2) * $pitch + $tapx}]
    divider_rect rmetal1 [expr {$tap_x + 2.0}] [expr {$top_band - $half}] \
        [expr {$tap_x + 4.0}] [expr {$top_band + $half}]

    # Substrate ring on vss
    divider_ptap $left [expr {$ring_top - $ring}] $right $ring_top
    divider_ptap $left $ring_bottom $right [expr {$ring_bottom + $ring}]
    divider_ptap $left $ring_bottom [expr {$left + $ring}] $ring_top
    divider_ptap [expr {$right - $ring}] $ring_bottom $right $ring_top
    divider_label vss metal1 $left $ring_bottom [expr {$left + $ring}] [expr {$ring_bottom + $ring}]

    # vss ties up to y = 0, halfway between taps
    set ties {}
    for {set tap 1} {$tap < $units - 1} {incr tap} {
        set tie_x [expr {($tap - 1) * $pitch + $tapx + $pitch / 2.0}]
        divider_rect metal1 [expr {$tie_x - 0.5}] $ring_top [expr {$tie_x + 0.5}] 0
        lappend ties [lmap value [list [expr {$tie_x - 0.5}] $ring_top [expr {$tie_x + 0.5}] 0] {divider_snap $value}]
    }
    dict set pads vss $ties
    return $pads
}

# ----------------------------------------------------------------------
# Array: seven cells in a row over the divider strip, a dummy strip at
# each end
# ----------------------------------------------------------------------

# End strip of width 14 um: both wells carried on, with a column of
# shorted lower-pair fingers, joined on metal1 to the taps of the end cell
proc draw_end_strip {x0 side} {
    global well_bottom cell_height
    set width 14.0
    set x1 [expr {$x0 + $width}]
    set cx [expr {$x0 + $width / 2.0}]
    # taps stay inside the strip, because tap layers may not overlap
    # those of a subcell; metal1 alone reaches into the end cell
    if {$side eq "left"} {
        set tap_x1 [expr {$x0 + 0.4}]
        set inner_x1 $tap_x1
        set inner_x2 [expr {$x1 - 0.3}]
        set metal_x1 $tap_x1
        set metal_x2 0.6
    } else {
        set tap_x1 [expr {$x1 - 1.0}]
        set inner_x1 [expr {$x0 + 0.3}]
        set inner_x2 [expr {$x1 - 0.4}]
        set metal_x1 [expr {$x0 - 1.0}]
        set metal_x2 $inner_x2
    }
    set tap_x2 [expr {$tap_x1 + 0.6}]

    rect nwell $x0 2.0 $x1 72.8
    rect nwell $x0 $well_bottom $x1 $cell_height
    ntap $tap_x1 2.5 $tap_x2 71.1
    foreach y1 [list 70.5 [expr {$well_bottom + 0.4}]] {
        set y2 [expr {$y1 + 0.6}]
        ntap $inner_x1 $y1 $inner_x2 $y2
        rect metal1 $metal_x1 $y1 $metal_x2 $y2
    }

    set outer [strip_x $cx 10 [expr {$side eq "left" ? -1 : 1}]]
    for {set k 0} {$k < 6} {incr k} {
        set y [expr {8.0 + 11.2 * $k}]
        device xend_${side}$k pfet_01v8 10 10 $cx $y
        tie_dummy pfet 10 10 $cx $y
        rect metal1 [expr {min($outer, $tap_x1)}] [expr {$y - 0.4}] [expr {max($outer, $tap_x2)}] $y
    }
}

# Leaves the exports in array_exports, a dict of kind, name and values in
# um: outline (x1 y1 x2 y2 on a 0.5 um grid), bus and rail (layer, centre,
# width), pin (layer, x, y) and mim (x1 y1 x2 y2 of each cell's C1)
proc draw_array {} {
    global pitch tapx buses rails cell_height upper_x sel_x pins array_exports

    load alcent_cell
    draw_cell
    set cap_box [instance_box xc1]

    set pads [alcent_divider_strip $pitch $tapx]

    load alcent_array
    set pins [dict create]
    for {set k 1} {$k <= 7} {incr k} {
        place alcent_cell x$k [expr {($k - 1) * $pitch}] 0
    }
    place alcent_divider xdiv 0 0
    set south [lindex [instance_box xdiv] 1]
    draw_end_strip -14.0 left
    draw_end_strip [expr {7 * $pitch}] right

    # ports, each on a piece of metal of the top cell: in and sense at the
    # north edge, the selects carried over the divider to the south edge
    for {set k 1} {$k <= 7} {incr k} {
        set x0 [expr {($k - 1) * $pitch}]
        foreach name {in sense} {
            set x [expr {$x0 + $upper_x($name)}]
            top_label $name$k metal3 [expr {$x - 0.2}] [expr {$cell_height - 0.6}] \
                [expr {$x + 0.2}] $cell_height
        }
        set x [expr {$x0 + $sel_x}]
        rect metal3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] 0
        top_label sel$k metal3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$south + 0.6}]
    }
    foreach {name centre width} $buses {
        if {$name eq "shield"} { continue }
        set half [expr {$width / 2.0}]
        top_label $name metal2 0.2 [expr {$centre - $half}] 1.2 [expr {$centre + $half}]
    }
    foreach name {lo hi} {
        top_label $name metal2 {*}[dict get $pads $name]
    }

    # exports for the macro script
    set array_exports [dict create]
    dict set array_exports outline alcent_array [round_out [gds_box alcent_array] 0.5]
    foreach {name centre width} $buses {
        dict set array_exports bus $name [list metal2 [um_format $centre] [um_format $width]]
    }
    foreach {name centre width} $rails {
        dict set array_exports rail $name [list metal1 [um_format $centre] [um_format $width]]
    }
    dict set array_exports pin $pins
    lassign $cap_box x1 y1 x2 y2
    for {set k 1} {$k <= 7} {incr k} {
        set x0 [expr {($k - 1) * $pitch}]
        dict set array_exports mim x$k [lmap value [list [expr {$x0 + $x1}] $y1 \
            [expr {$x0 + $x2}] $y2] {um_format $value}]
    }
}

# ----------------------------------------------------------------------
# Build, in the current folder
# ----------------------------------------------------------------------

# A macro script sets array_build to 0 before it sources this file, and
# then calls draw_array itself
if {![info exists array_build]} {
    set array_build 1
}

if {$array_build} {
    if {[catch {
        draw_array
        load alcent_array
        select top cell
        writeall force
        gds write alcent_array.gds
        write_exports alcent_array.exports $array_exports
    } problem]} {
        puts stderr "alcent_array.tcl: $problem"
        exit 1
    }
    quit -noprompt
}

# ----------------------------------------------------------------------
# alcent_array.tcl: drawn input cell and seven-cell array
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Drawing primitives (um)
# ----------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.4
    pad via1 $x $y 0.26
    pad metal2 $x $y 0.4
}

proc via2 {x y} {
    pad metal2 $x $y 0.4
    pad via2 $x $y 0.28
    pad metal3 $x $y 0.5
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc via3 {x y} {
    pad metal3 $x $y 0.5
    pad via3 $x $y 0.32
    pad metal4 $x $y 0.5
}

# Substrate or well tap, on li and, unless told otherwise, metal1
proc tap {diff x1 y1 x2 y2 {metal1 1}} {
    rect $diff $x1 $y1 $x2 $y2
    rect ${diff}cont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect locali $x1 $y1 $x2 $y2
    if {$metal1} {
        rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        rect metal1 $x1 $y1 $x2 $y2
    }
}

proc ptap {x1 y1 x2 y2} { tap psubdiff $x1 $y1 $x2 $y2 }
proc ntap {x1 y1 x2 y2} { tap nsubdiff $x1 $y1 $x2 $y2 }

# An n-tap joined on li alone, for places that metal1 wires cross
proc ntap_li {x1 y1 x2 y2} { tap nsubdiff $x1 $y1 $x2 $y2 0 }

# ----------------------------------------------------------------------
# Devices from the kit generators
# ----------------------------------------------------------------------

# One generated cell per size, placed with its origin at (x, y); orient 90
# turns the gate contact from the top to the right. The devices carry no
# guard ring, because each block draws one well and its own tap strips.
array set device_cells {}

proc device {name type width length x y {orient 0}} {
    global device_cells
    set key $type/$width/$length
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $width l $length nf 1 m 1 guard 0 botc 0]
    }
    place $device_cells($key) $name $x $y $orient
}

# Magic only prints a message when getcell cannot place a cell, so a
# missing instance is raised here
proc place {cell name x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
    if {[instance list exists $name] eq ""} {
        error "cell $cell was not placed as $name"
    }
}

# Terminal places of an unturned device at (x, y), from the generator's
# geometry with guard 0 and botc 0: source and drain strips left and right,
# gate strip on top
proc shift_of {type} {
    if {[string match pfet* $type]} { return 0.18 } else { return 0.155 }
}

proc strip_x {x length side} {
    return [expr {$x + $side * ($length / 2.0 + 0.145)}]
}

proc diff_top {type width y} {
    return [expr {$y + $width / 2.0 - [shift_of $type]}]
}

proc gate_y {type width y} {
    set offset [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    return [expr {[diff_top $type $width $y] + $offset}]
}

# ----------------------------------------------------------------------
# Cell floorplan (um)
# ----------------------------------------------------------------------

set pitch 40.0
set tapx  20.0

# Buses, bottom to top: name, centre, width
set buses {
    vdd   72.75 1.5
    outa  74.30 0.6
    outb  75.40 0.6
    fb    76.50 0.6
    nbias 77.60 0.6
    vpd   78.70 0.6
    inj   79.80 0.6
    vss   81.35 1.5
}
foreach {name centre width} $buses { set bus_y($name) $centre }

# Vertical metal3 tracks of the pair block
array set track_x {
    tail 1.855  mida 12.8  midb 13.8  outa 23.0  outb 25.0
    pos  31.0   fb   32.0  vdd  34.0  vss  36.0
}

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

# Gate strip of a device turned by 180 degrees (contact at the bottom)
proc gate_y_down {type width y} {
    return [expr {2 * $y - [gate_y $type $width $y]}]
}

# ----------------------------------------------------------------------
# Follower: 1:5 PMOS mirror D M3 M4 M2 M5 M6 M7 D, NMOS Mf below it
# ----------------------------------------------------------------------

proc draw_follower {} {
    global track_x
    set x 7.5
    set left  [strip_x $x 6 -1]
    set right [strip_x $x 6 1]
    set roles {dummy tail tail diode tail tail tail dummy}
    for {set j 0} {$j < 8} {incr j} {
        set y [expr {91.0 + 2.0 * $j}]
        set gy [gate_y pfet 1 $y]
        device xmirror$j pfet_01v8 1 6 $x $y
        # sources on the vdd line at the right
        rect metal1 [expr {$right - 0.115}] [expr {$y - 0.4}] 12.0 $y
        switch [lindex $roles $j] {
            dummy {
                rect metal1 [expr {$left - 0.115}] [expr {$y + 0.1}] [expr {$left + 0.445}] [expr {$gy + 0.115}]
                rect metal1 [expr {$right - 0.445}] [expr {$y + 0.1}] [expr {$right + 0.115}] [expr {$gy + 0.115}]
            }
            tail {
                rect metal1 3.0 [expr {$y - 0.4}] [expr {$left + 0.115}] $y
            }
            diode {
                rect metal1 [expr {$left - 0.115}] [expr {$y - 0.4}] 7.7 $y
                set diode_gate $gy
            }
        }
    }
    set first [expr {91.0 + 2.0}]
    set last  [expr {91.0 + 12.0}]
    vwire metal1 3.2 [expr {$first - 0.2}] [expr {$last - 0.2}] 0.4
    rect metal1 11.6 90.6 12.0 109.4
    rect metal1 7.3 [expr {[gate_y pfet 1 $first] - 0.115}] 7.7 [expr {[gate_y pfet 1 $last] + 0.115}]

    # tail from the pair track
    vwire metal3 $track_x(tail) 82.0 92.8 0.4
    via2 $track_x(tail) 92.8
    hwire metal2 $track_x(tail) 3.2 92.8 0.3
    via1 3.2 92.8

    # Mf: drain to the mirror diode, source on in
    device xfollower nfet_01v8 0.42 10 $x 86.0
    set nleft [strip_x $x 10 -1]
    via1 $nleft 85.845
    hwire metal2 $nleft 5.5 85.845 0.3
    vwire metal2 5.5 85.845 $diode_gate 0.3
    hwire metal2 5.5 $x $diode_gate 0.3
    via1 $x $diode_gate
}

# ----------------------------------------------------------------------
# Test switch from inj to in
# ----------------------------------------------------------------------

proc draw_switch {} {
    global bus_y
    device xswitch nfet_01v8 0.42 1 10.0 84.5
    # inj down to its bus
    via1 9.355 84.345
    hwire metal2 8.5 9.355 84.345 0.3
    via2 8.5 84.345
    vwire metal3 8.5 $bus_y(inj) 84.345 0.4
    via2 8.5 $bus_y(inj)
    # in joins the follower source
    rect metal1 10.53 84.15 12.76 84.55
    rect metal1 12.445 84.15 12.845 85.7
}

# ----------------------------------------------------------------------
# Op-amp: NMOS pair M1 M2 (gates at the bottom) and tail M5 in one row,
# PMOS mirror M3 M4 above, MIM C1 over the whole op-amp
# ----------------------------------------------------------------------

proc draw_opamp {} {
    global bus_y
    device xm1 nfet_01v8 4 4 23.0 87.0 180
    device xm2 nfet_01v8 4 4 28.0 87.0 180
    device xm5 nfet_01v8 1 4 33.5 86.0
    device xm3 pfet_01v8 2 8 21.0 92.0
    device xm4 pfet_01v8 2 8 30.0 92.0
    set pair_gate [gate_y_down nfet 4 87.0]
    set tail_gate [gate_y nfet 1 86.0]
    set load_gate [gate_y pfet 2 92.0]

    # mir: M1 and M3 drains, M3 diode, gate join on metal2
    rect metal1 20.74 88.5 20.97 89.7
    rect metal1 16.74 89.4 20.97 89.7
    rect metal1 16.74 89.4 16.97 91.2
    rect metal1 16.74 92.6 17.3 [expr {$load_gate + 0.115}]
    via1 24.0 $load_gate
    via1 27.0 $load_gate
    hwire metal2 24.0 27.0 $load_gate 0.3

    # out: M2 and M4 drains
    rect metal1 30.03 88.5 30.26 89.7
    rect metal1 30.03 89.4 34.26 89.7
    rect metal1 34.03 89.4 34.26 91.2

    # tail: M1 and M2 sources joined, M5 drain on metal2
    rect metal1 25.03 88.5 25.97 89.3
    via1 25.5 89.0
    hwire metal2 25.5 31.355 89.0 0.3
    vwire metal2 31.355 85.8 89.0 0.3
    via1 31.355 85.8

    # M5 source down to the substrate tap
    rect metal1 35.53 83.0 35.76 85.6

    # vdd: M3 and M4 sources up to the top rail
    rect metal1 25.03 91.0 25.97 92.82
    rect metal1 25.3 92.0 25.7 109.4

    # vpd and nbias down to their buses
    via12 23.0 $pair_gate
    vwire metal3 23.0 $bus_y(vpd) $pair_gate 0.4
    via2 23.0 $bus_y(vpd)
    via12 33.5 $tail_gate
    vwire metal3 33.5 $bus_y(nbias) $tail_gate 0.4
    via2 33.5 $bus_y(nbias)

    # sense to the M2 gate
    via2 12.9 84.0
    hwire metal2 12.9 28.0 84.0 0.3
    vwire metal2 28.0 84.0 $pair_gate 0.3
    via1 28.0 $pair_gate

    # out to the MIM top plate and the follower gate
    via1 34.145 90.3
    hwire metal2 14.0 34.145 90.3 0.3
    vwire metal2 14.0 86.33 90.3 0.3
    hwire metal2 12.0 14.0 86.33 0.3
    via1 12.0 86.33

    # C1: top plate (metal4) to out on the left, bottom plate (metal3) to
    # vss; both straps follow the plate size, so that another size still
    # connects
    set cap_size 22
    set cap_x 27.4
    set cap_y 99.3
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_size l $cap_size]
    place $cap xc1 $cap_x $cap_y
    rect metal4 13.75 [expr {$cap_y - 0.25}] $cap_x [expr {$cap_y + 0.25}]
    via3 14.0 $cap_y
    via2 14.0 $cap_y
    vwire metal2 14.0 90.3 $cap_y 0.3
    set plate_right [expr {$cap_x + $cap_size / 2.0 + 0.93}]
    set plate_bottom [expr {$cap_y - $cap_size / 2.0 - 0.2}]
    rect metal3 [expr {$plate_right - 1.5}] $bus_y(vss) $plate_right [expr {$plate_bottom + 1.0}]
    via2 [expr {$plate_right - 0.75}] $bus_y(vss)
}

# ----------------------------------------------------------------------
# Input cell
# ----------------------------------------------------------------------

set cell_height 111.0

proc draw_cell {} {
    global bus_y track_x pitch cell_height
    draw_buses
    draw_pair
    draw_follower
    draw_switch
    draw_opamp

    # substrate taps: bottom rail, and under the vss bus for the NMOS row
    ptap 0.3 0.2 [expr {$pitch - 0.3}] 0.8
    rect metal1 0 0 $pitch 1.0
    vwire metal3 $track_x(vss) 0.5 $bus_y(vss) 0.4
    via12 $track_x(vss) 0.5
    via2 $track_x(vss) $bus_y(vss)
    ptap 1.5 82.5 38.5 83.1
    rect metal1 1.5 81.0 38.5 83.1
    for {set x 2.0} {$x < 38.2} {set x [expr {$x + 1.0}]} {
        pad via1 $x $bus_y(vss) 0.26
    }

    # top n-well with its taps and vdd rail, strapped to the vdd bus
    rect nwell 0 89.8 $pitch $cell_height
    ntap 16.5 94.0 34.5 94.6
    ntap 12.6 90.2 13.2 109.4
    ntap 0.5 109.4 [expr {$pitch - 0.5}] 110.0
    rect metal1 0 109.2 $pitch 110.6
    vwire metal3 0.6 $bus_y(vdd) 109.9 0.8
    via2 0.6 $bus_y(vdd)
    via12 0.6 109.9

    # per-cell pins at the top edge
    foreach {name x low} {sel 10.0 84.83 in 11.5 84.35 sense 12.9 84.0} {
        vwire metal3 $x $low [expr {$cell_height - 0.2}] 0.4
    }
    via12 10.0 84.83
    via12 11.5 84.35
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
# Array: seven cells in a row over the divider strip
# ----------------------------------------------------------------------

proc top_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc draw_array {} {
    global pitch tapx buses cell_height

    load alcent_cell
    draw_cell

    set pads [alcent_divider_strip $pitch $tapx]

    load alcent_array
    for {set k 1} {$k <= 7} {incr k} {
        place alcent_cell x$k [expr {($k - 1) * $pitch}] 0
    }
    place alcent_divider xdiv 0 0

    # ports, each on a piece of metal of the top cell
    for {set k 1} {$k <= 7} {incr k} {
        set x0 [expr {($k - 1) * $pitch}]
        foreach {name x} {sel 10.0 in 11.5 sense 12.9} {
            set x [expr {$x0 + $x}]
            top_label $name$k metal3 [expr {$x - 0.2}] [expr {$cell_height - 0.6}] \
                [expr {$x + 0.2}] $cell_height
        }
    }
    foreach {name centre width} $buses {
        set half [expr {$width / 2.0}]
        top_label $name metal2 0.2 [expr {$centre - $half}] 1.2 [expr {$centre + $half}]
    }
    foreach name {lo hi} {
        top_label $name metal2 {*}[dict get $pads $name]
    }
}

# ----------------------------------------------------------------------
# Build, in the current folder
# ----------------------------------------------------------------------

if {[catch {
    draw_array
    load alcent_array
    select top cell
    writeall force
    gds write alcent_array.gds
} problem]} {
    puts stderr "alcent_array.tcl: $problem"
    exit 1
}
quit -noprompt

# ----------------------------------------------------------------------
# alcent_lib.tcl: Magic drawing primitives for the ALCENT layouts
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
# Further generator settings follow the finger count, for example topc 0
# for a gate without contact, centred on the diffusion.
array set device_cells {}

proc device {name type width length x y {orient 0} {fingers 1} args} {
    global device_cells
    set key [join [list $type $width $length $fingers {*}$args] /]
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $width l $length nf $fingers m 1 guard 0 botc 0 {*}$args]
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

# Gate strip of a device turned by 180 degrees (contact at the bottom)
proc gate_y_down {type width y} {
    return [expr {2 * $y - [gate_y $type $width $y]}]
}

# Dummy of one finger: gate strip joined to both source and drain strips
proc tie_dummy {type width length x y} {
    set left  [strip_x $x $length -1]
    set right [strip_x $x $length 1]
    set top   [diff_top $type $width $y]
    set gy    [gate_y $type $width $y]
    rect metal1 [expr {$left - 0.115}] [expr {$top - 0.22}] [expr {$left + 0.45}] [expr {$gy + 0.115}]
    rect metal1 [expr {$right - 0.45}] [expr {$top - 0.22}] [expr {$right + 0.115}] [expr {$gy + 0.115}]
}

# ----------------------------------------------------------------------
# Ports and boxes
# ----------------------------------------------------------------------

# Port on its own piece of metal in the edit cell; the centre and layer
# of every port go into the global dict pins
set pins [dict create]

proc top_label {name layer x1 y1 x2 y2} {
    global pins
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    dict set pins $name [list $layer [um_format [expr {($x1 + $x2) / 2.0}]] \
        [um_format [expr {($y1 + $y2) / 2.0}]]]
}

proc um_format {value} {
    return [format %.3f $value]
}

# Current box in um
proc box_um {} {
    set scale [cif scale out]
    return [lmap value [box values] {um_format [expr {$value * $scale}]}]
}

# Bounding box of an instance in the edit cell
proc instance_box {name} {
    select cell $name
    set bounds [box_um]
    select clear
    return $bounds
}

# Bounding box of a cell as its GDS will have it. Magic's own box leaves
# out the implants that GDS output adds 0.125 um around diffusion, so the
# diffusion of a flattened copy is widened by that much.
proc gds_box {cell} {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    lassign [box_um] x1 y1 x2 y2
    select area pdiff,ndiff,psubdiff,nsubdiff,pdiffc,ndiffc,psubdiffcont,nsubdiffcont
    set scale [cif scale out]
    lassign [lmap value [select bbox] {expr {$value * $scale}}] d1 e1 d2 e2
    select clear
    load $cell
    cellname delete ${cell}_flat
    set implant 0.125
    return [lmap value [list \
        [expr {min($x1, $d1 - $implant)}] [expr {min($y1, $e1 - $implant)}] \
        [expr {max($x2, $d2 + $implant)}] [expr {max($y2, $e2 + $implant)}]] {um_format $value}]
}

# Box widened to the next grid line on every side
proc round_out {bounds grid} {
    lassign $bounds x1 y1 x2 y2
    return [list \
        [um_format [expr {floor($x1 / $grid) * $grid}]] \
        [um_format [expr {floor($y1 / $grid) * $grid}]] \
        [um_format [expr {ceil($x2 / $grid) * $grid}]] \
        [um_format [expr {ceil($y2 / $grid) * $grid}]]]
}

# ----------------------------------------------------------------------
# Exports
# ----------------------------------------------------------------------

# A dict of kind, name and values, one item a line: kind name values...
proc write_exports {path exports} {
    set channel [open $path w]
    dict for {kind items} $exports {
        dict for {name values} $items {
            puts $channel [join [list $kind $name {*}$values] " "]
        }
    }
    close $channel
}

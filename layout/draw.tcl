# Layout drawing helpers
namespace eval draw {
    # Magic's internal grid on sky130A is 5 nm; all coordinates are in it.
    variable grid 200

    variable devices [dict create]
    variable cells [dict create]

    # Nets whose columns carry the kit's metal1 strap, with its coverage in
    # percent of the column; a leading - or + anchors it at the top or bottom
    variable metal_columns [dict create]
}

proc draw::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Vertical wire of a given width centred on x
proc draw::vwire {layer x y0 y1 width} {
    set left [expr {$x - $width / 2}]
    rect $layer $left $y0 [expr {$left + $width}] $y1
}

# Horizontal wire of a given width centred on y
proc draw::hwire {layer y x0 x1 width} {
    set bottom [expr {$y - $width / 2}]
    rect $layer $x0 $bottom $x1 [expr {$bottom + $width}]
}

# Local interconnect to metal1 contact, metal1 stretched along direction
proc draw::mcon {x y {direction horizontal}} {
    if {$direction eq "horizontal"} {
        lassign {29 23} dx dy
    } else {
        lassign {23 29} dx dy
    }
    rect li [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

# Metal1 to metal2 via; each metal is stretched along its own direction
proc draw::via1 {x y {m1_direction vertical} {m2_direction vertical}} {
    foreach layer {m1 m2} direction [list $m1_direction $m2_direction] {
        if {$direction eq "vertical"} {
            lassign {26 32} dx dy
        } else {
            lassign {32 26} dx dy
        }
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# Bounding box of one layer inside the loaded cell
proc draw::layer_bbox {layer} {
    box values -100000 -100000 100000 100000
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# The kit's via coverage for the columns of a net
# Keep the value out of expr, which would drop a leading + and with it the
# anchor.
proc draw::column_metal {net} {
    variable metal_columns
    if {[dict exists $metal_columns $net]} {
        return [dict get $metal_columns $net]
    }
    return 0
}

# Generate one device cell with the kit's generator and measure it
proc draw::make_device {name model w l nf gate_side nets} {
    variable devices
    variable cells

    set width [format %.3f [expr {double($w) / $nf}]]
    set length [format %.3f $l]
    set top [expr {$gate_side eq "top"}]
    # Draw one gate contact row on one side; the pads are joined later by a
    # poly and li bar, so the kit's alternating contacts for short gates
    # (min_allc) are not needed. The kit draws even columns as drains and odd
    # ones as sources. Only the columns of metal_columns get its metal1,
    # which would load any other net with coupling; the rest stay in li and
    # are tapped where they leave the device.
    lassign $nets even odd
    set params [list w $width l $length nf $nf m 1 guard 0 min_allc 0 \
        topc $top botc [expr {!$top}] viagate 0 \
        viadrn [column_metal $even] viasrc [column_metal $odd]]
    set key [list $model {*}$params]
    if {[dict exists $cells $key]} {
        set cell [dict get $cells $key]
    } else {
        # Name the cell here: the kit's gencell names come from a short hash
        # of the parameters, and two sizes that collide would be drawn into
        # one cell.
        set cell "uwb_ring_$name"
        set library sky130
        set gencell [namespace tail $model]
        set parameters [magic::gencell_defaults $gencell $library $params]
        cellname create $cell
        magic::pushstack $cell
        sky130::${gencell}_draw $parameters
        property library $library
        property gencell $gencell
        property parameters $parameters
        magic::popstack
        dict set cells $key $cell
    }

    load $cell
    if {[string match *pfet* $model]} {
        lassign {pdiff pdiffc} diff contact
    } else {
        lassign {ndiff ndiffc} diff contact
    }
    set diff_box [layer_bbox $diff]
    set contact_box [layer_bbox $contact]
    set gate_box [layer_bbox pc]

    lassign $contact_box cx0 cy0 cx1 cy1
    set pitch [expr {($cx1 - $cx0 - 34) / double($nf)}]
    set columns {}
    set metal_spans {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {int(round($cx0 + 17 + $k * $pitch))}]
        lappend columns $x
        lappend metal_spans [metal_span $x]
    }

    dict set devices $name [dict create cell $cell nf $nf nets $nets \
        columns $columns metal_spans $metal_spans diff $diff_box \
        contact $contact_box gate $gate_box gate_side $gate_side \
        diff_layer $diff x 0 y 0]
}

# Extent in y of the kit's metal1 on a column of the loaded cell, if any
proc draw::metal_span {x} {
    box values [expr {$x - 5}] -100000 [expr {$x + 5}] 100000
    select clear
    select area m1
    # With nothing selected, Magic gives the unit box at the origin.
    lassign [select bbox] x0 y0 x1 y1
    select clear
    if {$x1 - $x0 <= 1} {
        return {}
    }
    return [list $y0 $y1]
}

proc draw::get {name key} {
    variable devices
    return [dict get $devices $name $key]
}

proc draw::put {name key value} {
    variable devices
    dict set devices $name $key $value
}

# Move a device's origin so its diffusion's left edge is at x
proc draw::set_left {name x} {
    lassign [get $name diff] dx0
    put $name x [expr {$x - $dx0}]
}

# Move a device's origin so its diffusion's bottom edge is at y
proc draw::set_bottom {name y} {
    lassign [get $name diff] dx0 dy0
    put $name y [expr {$y - $dy0}]
}

# Move a device's origin so its diffusion's top edge is at y
proc draw::set_top {name y} {
    lassign [get $name diff] dx0 dy0 dx1 dy1
    put $name y [expr {$y - $dy1}]
}

proc draw::instantiate {name} {
    box values 0 0 0 0
    getcell [get $name cell] child 0 0 parent [get $name x] [get $name y]
    identify $name
}

# Offset a relative box by a device's origin
proc draw::absolute {name box} {
    lassign $box x0 y0 x1 y1
    set x [get $name x]
    set y [get $name y]
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
}

proc draw::contact {name} {
    return [absolute $name [get $name contact]]
}

proc draw::diff {name} {
    return [absolute $name [get $name diff]]
}

proc draw::gate {name} {
    return [absolute $name [get $name gate]]
}

proc draw::height {name} {
    lassign [get $name diff] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

proc draw::width {name} {
    lassign [get $name diff] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc draw::columns {name} {
    set x [get $name x]
    set result {}
    foreach column [get $name columns] {
        lappend result [expr {$column + $x}]
    }
    return $result
}

# Net of each column: even columns carry the first net, odd the second
proc draw::column_net {name index} {
    return [lindex [get $name nets] [expr {$index % 2}]]
}

proc draw::net_columns {name net} {
    set result {}
    set index 0
    foreach x [columns $name] {
        if {[column_net $name $index] eq $net} {
            lappend result $x
        }
        incr index
    }
    return $result
}

# Join a device's gate contacts with poly and li bars
proc draw::gate_bar {name} {
    lassign [gate $name] x0 y0 x1 y1
    rect poly [expr {$x0 - 16}] [expr {$y0 - 16}] [expr {$x1 + 16}] [expr {$y1 + 16}]
    rect li [expr {$x0 - 16}] $y0 [expr {$x1 + 16}] $y1
}

proc draw::gate_y {name} {
    lassign [gate $name] x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2}]
}

# Extent of a device's gate li bar in x
proc draw::gate_span {name} {
    lassign [gate $name] x0 y0 x1 y1
    return [list [expr {$x0 - 16}] [expr {$x1 + 16}]]
}

# Run the columns of a net from inside the diffusion to a y in metal1
# Columns without the kit's metal1 get an mcon at the diffusion edge.
proc draw::extend_columns {name net y} {
    variable metal_columns
    lassign [diff $name] x0 y0 x1 y1
    set inside [expr {$y > $y1 ? $y1 - 29 : $y0 + 29}]
    foreach x [net_columns $name $net] {
        if {![dict exists $metal_columns $net]} {
            mcon $x $inside vertical
        }
        vwire m1 $x $inside $y 46
    }
}

# Fill between pads on one wire that sit close enough to leave a notch
proc draw::join_pads {layer y xs height} {
    set xs [lsort -integer -unique $xs]
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        if {$x1 - $x0 < 100} {
            hwire $layer $y $x0 $x1 $height
        }
    }
}

# Placement and channel routing helpers
namespace eval route {
    namespace export place place_before pin
    variable diff_space 56
    variable cursor
    array set cursor {P 0 N 0}
    variable placed
    array set placed {}

    variable straps [dict create]
    variable lines {}
    variable links {}
    variable stubs {}
    variable elements [dict create]
    variable track_nets {}
    variable track [dict create]
    variable span [dict create]

    # Nets whose coupling to each other costs speed
    variable critical {}

    # Upper devices whose gate link crosses at the left or right end of the
    # gate bars instead of the middle
    variable link_sides [dict create]

    # Devices placed side by side whose facing columns are joined
    variable joins {}

    # Centre distance of two joined columns
    # One shared column would put the gate contact heads of the two devices
    # 0.15 um apart, under the poly spacing. At 0.36 um the mcons of a strap
    # across both columns keep their 0.19 um spacing.
    variable contact_pitch 72
}

# Offset of a pin from its device's diffusion left edge: the middle of the
# gate contact bar, or the first or last column of a net
proc route::pin_offset {name pin} {
    lassign [draw::get $name diff] x0
    lassign $pin net which
    if {$net eq "gate"} {
        lassign [draw::get $name gate] g0 g1 g2
        return [expr {($g0 + $g2) / 2 - $x0}]
    }
    set found {}
    set index 0
    foreach column [draw::get $name columns] {
        if {[draw::column_net $name $index] eq $net} {
            lappend found $column
        }
        incr index
    }
    if {[llength $found] == 0} {
        error "device $name has no column on net $net"
    }
    set column [expr {$which eq "last" ? [lindex $found end] : [lindex $found 0]}]
    return [expr {$column - $x0}]
}

proc route::pin {name args} {
    lassign [draw::diff $name] x0
    return [expr {$x0 + [pin_offset $name $args]}]
}

# Place a group of devices in x
# Each entry is a device and an optional pin; the pins of the group line up.
# A device keeps at least the diffusion spacing from the one before it in
# its row. A device already placed, or an entry "@ x", only sets the target.
proc route::place {args} {
    variable cursor
    variable placed
    variable diff_space
    set target -1000000
    foreach entry $args {
        set name [lindex $entry 0]
        set pin [lrange $entry 1 end]
        if {$name eq "@"} {
            set target [expr {max($target, $pin)}]
            continue
        }
        if {[info exists placed($name)]} {
            lassign [draw::diff $name] left
        } else {
            set left [expr {$cursor([draw::get $name row]) + $diff_space}]
        }
        if {[llength $pin] > 0} {
            set left [expr {$left + [pin_offset $name $pin]}]
        }
        set target [expr {max($target, $left)}]
    }
    foreach entry $args {
        set name [lindex $entry 0]
        set pin [lrange $entry 1 end]
        if {$name eq "@" || [info exists placed($name)]} continue
        set row [draw::get $name row]
        if {[llength $pin] > 0} {
            set left [expr {$target - [pin_offset $name $pin]}]
        } else {
            set left [expr {max($target, $cursor($row) + $diff_space)}]
        }
        draw::set_left $name $left
        set placed($name) 1
        set cursor($row) [expr {$left + [draw::width $name]}]
    }
}

# Place a device at the diffusion spacing left of another, already placed
proc route::place_before {name next} {
    variable placed
    variable diff_space
    lassign [draw::diff $next] x0
    set left [expr {$x0 - $diff_space - [draw::width $name]}]
    draw::set_left $name $left
    foreach other [array names placed] {
        if {[draw::get $other row] ne [draw::get $name row]} continue
        lassign [draw::diff $other] o0 o1 o2
        if {$o2 + $diff_space > $left && $o0 < $x0} {
            error "no room for $name before $next beside $other"
        }
    }
    set placed($name) 1
    return
}

# Place a device with its first column a contact pitch past the last column
# of another, on the same net; the two columns are joined in diffusion and
# li later, so both devices must be of one height.
proc route::abut {name previous} {
    variable cursor
    variable placed
    variable joins
    variable contact_pitch
    set net [draw::column_net $previous [expr {[llength [draw::get $previous columns]] - 1}]]
    if {[draw::column_net $name 0] ne $net} {
        error "devices $previous and $name do not meet on one net"
    }
    if {[draw::height $name] != [draw::height $previous]} {
        error "devices $previous and $name differ in height"
    }
    lassign [draw::get $name diff] x0
    set first [expr {[lindex [draw::get $name columns] 0] - $x0}]
    set left [expr {[lindex [draw::columns $previous] end] + $contact_pitch - $first}]
    draw::set_left $name $left
    set placed($name) 1
    set cursor([draw::get $name row]) [expr {$left + [draw::width $name]}]
    lappend joins [list $previous $name]
    return
}

# Span of a net's columns over some devices
proc route::columns_span {net names} {
    set xs {}
    foreach name $names {
        lappend xs {*}[draw::net_columns $name $net]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Declare a metal2 strap over the diffusion, across a net's columns
proc route::strap {id net names} {
    variable straps
    dict set straps $id [list $net $names]
}

# Declare a metal2 line
# Landings: "edge DEVICE" (the device's edge bar of the net), "over ID" (a
# strap over the diffusion), "track" (the net's channel track), "top" (the
# net's gate line under the VDD rail) or "bottom" (its gate line above the
# VSS rail). An x of "auto" takes the right end of the overlap of the edge
# bars above and below the channel, or the middle of the gap between them.
proc route::line {net x args} {
    variable lines
    if {$x eq "auto"} {
        set spans [dict create]
        foreach landing $args {
            lassign $landing kind name
            if {$kind eq "edge"} {
                dict lappend spans [draw::get $name row] $name
            }
        }
        lassign [columns_span $net [dict get $spans P]] p0 p1
        lassign [columns_span $net [dict get $spans N]] n0 n1
        if {min($p1, $n1) >= max($p0, $n0)} {
            set x [expr {min($p1, $n1)}]
        } elseif {$p1 < $n0} {
            set x [expr {($p1 + $n0) / 2}]
        } else {
            set x [expr {($n1 + $p0) / 2}]
        }
    }
    lappend lines [list $net $x $args]
}

# Declare an li link between the gates of a P and an N device
proc route::link {upper lower} {
    variable links
    lappend links [list $upper $lower]
}

# Declare an li stub from a gate to its net's channel track
proc route::stub {name} {
    variable stubs
    lappend stubs $name
}

# Middle or one end of the overlap of two gate bars
proc route::link_x {upper lower} {
    lassign [draw::gate_span $upper] a0 a1
    lassign [draw::gate_span $lower] b0 b1
    set x0 [expr {max($a0, $b0) + 17}]
    set x1 [expr {min($a1, $b1) - 17}]
    if {$x1 < $x0} {
        error "gates of $upper and $lower do not overlap"
    }
    variable link_sides
    if {[dict exists $link_sides $upper]} {
        switch [dict get $link_sides $upper] {
            left {return [expr {max($a0, $b0) + 34}]}
            right {return [expr {min($a1, $b1) - 34}]}
            default {error "link side of $upper is [dict get $link_sides $upper], not left or right"}
        }
    }
    return [expr {($x0 + $x1) / 2}]
}

proc route::stub_x {name} {
    lassign [draw::gate_span $name] x0 x1
    return [expr {($x0 + $x1) / 2}]
}

# Record what crosses the channel at an x: side is P, N or full
# The channel lies between the P row above and the N row below. Metal1
# runs across it in tracks, metal2 lines and li gate links run up and down.
proc route::element {net x side layer {tracked 1}} {
    variable elements
    variable track_nets
    dict lappend elements $net [list $x $side $layer]
    if {$tracked && $net ni $track_nets} {
        lappend track_nets $net
    }
}

# Collect the channel's elements from lines, links and stubs
proc route::collect {} {
    variable straps
    variable lines
    variable links
    variable stubs
    foreach entry $lines {
        lassign $entry net x landings
        set above 0
        set below 0
        set tracked 0
        foreach landing $landings {
            lassign $landing kind name
            switch $kind {
                over  {if {[draw::get [lindex [dict get $straps $name] 1 0] row] eq "N"} {set below 1} else {set above 1}}
                top   {set above 1}
                bottom {set below 1}
                edge  {if {[draw::get $name row] eq "N"} {set below 1} else {set above 1}}
                track {set tracked 1}
            }
        }
        set side [expr {$above && $below ? "full" : ($above ? "P" : "N")}]
        element $net $x $side m2 $tracked
    }
    foreach pair $links {
        lassign $pair upper lower
        element [draw::get $upper gate_net] [link_x $upper $lower] full li
    }
    foreach name $stubs {
        element [draw::get $name gate_net] [stub_x $name] [draw::get $name row] li
    }
}

# Assign channel tracks, numbered from the P side
# A net whose element on the P side sits over an element of another net on
# the N side, in the same layer, must take the higher track; two elements
# that both cross the whole channel must not meet at all.
proc route::assign_tracks {} {
    variable elements
    variable track_nets
    variable track
    variable span

    # Gate links are 0.34 um of li, so li elements of two nets keep 0.51 um
    # between centres.
    set separation {li 102 m2 80 port 0}
    set above [dict create]
    foreach net [dict keys $elements] {
        dict set above $net {}
    }
    dict for {upper items} $elements {
        dict for {lower others} $elements {
            if {$upper eq $lower} {
                # Gate li of one net may only meet head on at its track.
                foreach item $items {
                    foreach other $others {
                        lassign $item x side layer
                        lassign $other ox oside olayer
                        if {$item ne $other && $layer eq "li" && $olayer eq "li" && \
                                abs($x - $ox) < 68 && ($side eq $oside || "full" in [list $side $oside])} {
                            error "channel: gates of $upper run side by side at x $x"
                        }
                    }
                }
                continue
            }
            foreach item $items {
                lassign $item x side layer
                foreach other $others {
                    lassign $other ox oside olayer
                    if {$layer ne $olayer || abs($x - $ox) >= [dict get $separation $layer]} continue
                    if {$side eq "full" || $oside eq "full" || $side eq $oside} {
                        error "channel: $upper and $lower meet at x $x in $layer"
                    }
                    if {$side eq "P"} {
                        dict lappend above $lower $upper
                    }
                }
            }
        }
    }

    foreach net $track_nets {
        set xs [lmap item [dict get $elements $net] {lindex $item 0}]
        dict set span $net [list [expr {[tcl::mathfunc::min {*}$xs] - 40}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 40}]]
    }
    set remaining [lsort -command [list apply {{span a b} {
        expr {[lindex [dict get $span $a] 0] - [lindex [dict get $span $b] 0]}
    }} $span] $track_nets]
    set level 0
    while {[llength $remaining] > 0} {
        set end -1000000
        set taken {}
        foreach net $remaining {
            set ready 1
            foreach upper [dict get $above $net] {
                if {$upper in $track_nets && \
                        (![dict exists $track $upper] || [dict get $track $upper] >= $level)} {
                    set ready 0
                }
            }
            lassign [dict get $span $net] x0 x1
            if {$ready && $x0 >= $end + 28} {
                dict set track $net $level
                lappend taken $net
                set end $x1
            }
        }
        if {[llength $taken] == 0} {
            error "channel: no track order for [join $remaining {, }]"
        }
        set remaining [lmap net $remaining {
            if {$net in $taken} continue
            set net
        }]
        incr level
    }
    order_tracks $level $above
    return $level
}

# Every order of the numbers 0 to count-1
proc route::permutations {count} {
    if {$count == 0} {
        return {{}}
    }
    set result {}
    foreach rest [permutations [expr {$count - 1}]] {
        for {set index 0} {$index < $count} {incr index} {
            lappend result [linsert $rest $index [expr {$count - 1}]]
        }
    }
    return $result
}

# Reorder track levels so that critical nets run beside each other as
# little as possible, keeping every net below the nets that must be above it
proc route::order_tracks {levels above} {
    variable track
    variable span
    variable critical
    # Search orders of up to six tracks only; beyond that keep the first.
    if {$levels > 6} return

    set best {}
    set best_cost {}
    foreach order [permutations $levels] {
        set legal 1
        dict for {net level} $track {
            foreach upper [dict get $above $net] {
                if {[dict exists $track $upper] && \
                        [lsearch $order [dict get $track $upper]] >= [lsearch $order $level]} {
                    set legal 0
                }
            }
        }
        if {!$legal} continue
        set cost 0
        dict for {net level} $track {
            dict for {other other_level} $track {
                if {$net >= $other} continue
                if {abs([lsearch $order $level] - [lsearch $order $other_level]) != 1} continue
                set weight [expr {($net in $critical) + ($other in $critical)}]
                lassign [dict get $span $net] a0 a1
                lassign [dict get $span $other] b0 b1
                set overlap [expr {max(0, min($a1, $b1) - max($a0, $b0))}]
                set cost [expr {$cost + $weight * $weight * $overlap}]
            }
        }
        if {$best_cost eq "" || $cost < $best_cost} {
            set best $order
            set best_cost $cost
        }
    }
    dict for {net level} $track {
        dict set track $net [lsearch $best $level]
    }
}

# Check that bars in one row and y do not come closer than the metal spacing
proc route::check_bars {bars} {
    set sorted [lsort -integer -index 1 $bars]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        lassign $a net0 x00 x01
        lassign $b net1 x10 x11
        if {$net0 ne $net1 && $x10 < $x01 + 28} {
            error "edge bars of $net0 and $net1 meet at x $x10"
        }
    }
}

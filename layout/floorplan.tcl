# uwb_ring floorplan

# Rows and column nets
# P devices sit above the channel, N devices below it. The terminal named
# here goes on a device's even columns, the other on its odd ones. Gates
# face the channel unless marked top or bottom: the feedback PMOS have no
# VDD column, so their gates take the room under the VDD rail and keep the
# static VCTRL and en_dly_b lines out of the channel. The small switch NMOS
# do the same above the VSS rail for en_dly, which would otherwise run
# beside the ring nodes' tracks and load them. The two-finger feedback
# devices put the ring node on their middle column, which both fingers
# share, and the feedback net on the edge columns: the ring nodes then
# carry less drain diffusion. The footer puts s1_bot on its edge columns.
set plan {
    dly1_p  {P s}  dly1_n  {N s}
    dly2_p  {P s}  dly2_n  {N s}
    dly3_p  {P s}  dly3_n  {N s}
    dly4_p  {P s}  dly4_n  {N s}
    s1_foot {N d}
    reset   {P s}
    s1_p    {P s}  s1_n    {N s}
    sw1_p   {P s top}  sw1_n   {N d bottom}
    fb1     {P d top}
    fb2     {P d top}  sw2_n   {N s bottom}
    sw2_p   {P s top}
    s2_p    {P s}  s2_n    {N s}
    fb3     {P d top}  sw3_n   {N s bottom}
    sw3_p   {P s top}
    s3_p    {P s}  s3_n    {N s}
    buf1_p  {P s}  buf1_n  {N s}
    buf2_p  {P s}  buf2_n  {N s}
    buf3_p  {P s}  buf3_n  {N s}
    buf4_p  {P s}  buf4_n  {N s}
}

# Generate devices
# Supply columns keep their metal1 off the channel side, where the drain
# taps run; the stage-1 stack node is strapped in metal2 across its middle,
# and its metal1 stops short of both ends, where the edge bars pass.
set draw::metal_columns {VDD -70 VSS +80 s1_bot 60}
dict for {name spec} [dict get $topology devices] {
    if {![dict exists $plan $name]} {
        error "device $name has no place in the floorplan"
    }
    lassign [dict get $plan $name] row even gate_side
    set odd [expr {$even eq "d" ? "s" : "d"}]
    if {$gate_side eq ""} {
        set gate_side [expr {$row eq "P" ? "bottom" : "top"}]
    }
    set size [dict get $sizes devices $name]
    draw::make_device $name [kerf::sizes::model [dict get $spec kind]] \
        [dict get $size w] [dict get $size l] [dict get $size nf] $gate_side \
        [list [dict get $spec $even] [dict get $spec $odd]]
    draw::put $name row $row
    draw::put $name gate_net [dict get $spec g]
}
puts "uwb_ring layout: generated [dict size $draw::devices] devices"

# Place devices in x
# Each feedback PMOS and its switch PMOS, of one size, meet on their
# feedback net's columns, which shortens the row under the ring tracks.
# The footer and s1_n meet on s1_bot, so that part of the stack current
# passes through diffusion rather than through contacts and the strap.
# The reset PMOS and the switch NMOS sit right beside the stage whose
# output they share, which shortens that node's edge bar.
namespace import route::place route::place_before route::pin

# Abut a device or place it before another where the sizes allow, else
# place it apart, so that any sizes file draws
proc fit {how name other} {
    if {[catch {route::$how $name $other} message]} {
        puts "uwb_ring layout: $name placed apart from $other: $message"
        route::place $name
    }
}

place {dly1_p dly1} {dly1_n dly1}
place {dly2_p dly2} {dly2_n dly2}
place {dly3_p en_dly_b} {dly3_n en_dly_b}
place {dly4_p en_dly} {dly4_n en_dly}
place {s1_foot}
fit abut s1_n s1_foot
place {s1_p gate} {s1_n gate}
fit place_before reset s1_p
place {sw1_n}
place {sw1_p}
fit abut fb1 sw1_p
place {fb2}
fit abut sw2_p fb2
place {s2_p b first} {s2_n b first}
fit place_before sw2_n s2_n
place {fb3}
fit abut sw3_p fb3
place {s3_p ring first} {s3_n ring first}
fit place_before sw3_n s3_n
place {buf1_p buf first} {buf1_n buf first}
place {buf2_p buf2 first} {buf2_n buf2 first}
place {buf3_p buf3 first} {buf3_n buf3 first}
place {buf4_p OUT first} {buf4_n OUT first}

set left 1000000
set right -1000000
dict for {name device} $draw::devices {
    lassign [draw::diff $name] x0 y0 x1 y1
    set left [expr {min($left, $x0)}]
    set right [expr {max($right, $x1)}]
}
set left [expr {$left - 120}]
set right [expr {$right + 120}]

# Straps over the diffusion
# Each feedback node is strapped over its devices, so that any number of
# fingers leaves the edge bars to the ring nodes.
route::strap s1_bot s1_bot {s1_foot s1_n}
route::strap f1_p f1 {sw1_p fb1}
route::strap f1_n f1 {sw1_n}
route::strap f2_p f2 {fb2 sw2_p}
route::strap f2_n f2 {sw2_n}
route::strap f3_p f3 {fb3 sw3_p}
route::strap f3_n f3 {sw3_n}

# Edge nets
# Every other net leaves its device in metal1 at the channel side.
set edge [dict create]
dict for {name device} $draw::devices {
    set nets {}
    foreach net [dict get $device nets] {
        if {$net in {VDD VSS} || $net in $nets} continue
        set strapped 0
        dict for {id strap} $route::straps {
            lassign $strap strap_net members
            if {$strap_net eq $net && $name in $members} {
                set strapped 1
            }
        }
        if {!$strapped} {
            lappend nets $net
        }
    }
    dict set edge $name $nets
}

# Lines across the channel
route::line dly1     auto {edge dly1_p} track {edge dly1_n}
route::line dly2     auto {edge dly2_p} track {edge dly2_n}
route::line en_dly_b auto top {edge dly3_p} track {edge dly3_n}
route::line en_dly   auto {edge dly4_p} {edge dly4_n} bottom
route::line a        auto {edge s1_p} {edge sw1_p} track {edge s1_n} {edge sw1_n}
route::line f1       [pin sw1_n f1] {over f1_p} {over f1_n}
route::line ring     [pin fb1 ring] {edge fb1} track
route::line a        [pin fb2 a] {edge fb2} track
route::line f2       [pin sw2_n f2] {over f2_p} {over f2_n}
# The b line leaves s2 at its last b column, so that b's track starts clear
# of a's and the two share one track away from ring's.
route::line b        [pin s2_p b last] {edge sw2_p} {edge s2_p} {edge fb3} track {edge sw2_n} {edge s2_n}
route::line f3       [pin sw3_n f3] {over f3_p} {over f3_n}
route::line ring     auto {edge sw3_p} {edge s3_p} track {edge sw3_n} {edge s3_n}
route::line buf      auto {edge buf1_p} track {edge buf1_n}
route::line buf2     auto {edge buf2_p} track {edge buf2_n}
route::line buf3     auto {edge buf3_p} track {edge buf3_n}
route::line OUT      auto {edge buf4_p} {edge buf4_n}

# Gate links and stubs
# The links of s1 and s2 cross at the end of their gate bars nearer the
# driver of the gate, which shortens the ring and a tracks. At s3 and buf1
# the same move measured slower.
set route::link_sides {s1_p right s2_p left}
foreach {upper lower} {
    dly1_p dly1_n  dly2_p dly2_n  dly3_p dly3_n  dly4_p dly4_n
    s1_p s1_n  s2_p s2_n  s3_p s3_n  buf1_p buf1_n  buf2_p buf2_n
    buf3_p buf3_n  buf4_p buf4_n
} {
    route::link $upper $lower
}
foreach name {reset s1_foot} {
    route::stub $name
}
set top_stubs {fb1 fb2 fb3 sw1_p sw2_p sw3_p}
set bottom_stubs {sw1_n sw2_n sw3_n}

# Assign channel tracks
# The ring nodes are kept off neighbouring tracks where possible.
set route::critical {a b ring f1 f2 f3}
route::collect
route::element EN $left P port
set tracks [route::assign_tracks]
puts "uwb_ring layout: $tracks channel tracks"

# Rows in y
array set tallest {P 0 N 0}
dict for {name device} $draw::devices {
    set row [dict get $device row]
    set tallest($row) [expr {max($tallest($row), [draw::height $name])}]
}
set vss_y 48
set n_top [expr {136 + $tallest(N)}]
set p_bottom [expr {$n_top + 272 + 80 * ($tracks - 1)}]
set p_top [expr {$p_bottom + $tallest(P)}]
# Run the edge bars along the diffusion edges, clear of the gate contact
# bars. Over a gate bar, a bar couples a stage's output to its own input.
# The offsets were measured at ss: the P bars lie over the diffusion's end,
# and the N bars straddle the diffusion edge. N bars 0.04 um further over
# the diffusion, across more of the source li, measured 1% slower.
array set edge_y [list P [expr {$p_bottom + 24}] N [expr {$n_top + 4}]]

proc track_y {net} {
    global n_top tracks
    return [expr {$n_top + 136 + 80 * ($tracks - 1 - [dict get $route::track $net])}]
}

dict for {name device} $draw::devices {
    if {[dict get $device row] eq "P"} {
        draw::set_bottom $name $p_bottom
    } else {
        draw::set_top $name $n_top
    }
}

# Gate lines beside the rails
# The top lines run clear of every P diffusion and the en_dly line under the
# middle of every N device, so no metal2 strap is crossed.
set gate_top [tcl::mathfunc::max [expr {$p_top + 42}] {*}[lmap name $top_stubs {draw::gate_y $name}]]
set gate_line_y [dict create en_dly_b $gate_top VCTRL [expr {$gate_top + 80}] \
    en_dly [expr {$vss_y + 102}]]
set vdd_y [expr {$gate_top + 80 + 102}]

set strap_y [dict create]
dict for {id strap} $route::straps {
    lassign $strap net members
    set lowest [tcl::mathfunc::min {*}[lmap name $members {draw::height $name}]]
    if {[draw::get [lindex $members 0] row] eq "P"} {
        dict set strap_y $id [expr {$p_bottom + $lowest / 2}]
    } else {
        dict set strap_y $id [expr {$n_top - $lowest / 2}]
    }
}

# Collect line landings
set edge_land [dict create]
set strap_land [dict create]
set gate_line_land [dict create VCTRL [list $left]]
foreach entry $route::lines {
    lassign $entry net x landings
    foreach landing $landings {
        lassign $landing kind name
        switch $kind {
            edge {dict lappend edge_land "$name $net" $x}
            over {dict lappend strap_land $name $x}
            top - bottom {dict lappend gate_line_land $net $x}
        }
    }
}
dict lappend edge_land "buf4_p OUT" [expr {$right - 40}]

# Open the top cell
snap internal
load uwb_ring
box values 0 0 0 0

# Place devices
dict for {name device} $draw::devices {
    draw::instantiate $name
}

# Join the meeting columns of abutted devices
foreach pair $route::joins {
    lassign $pair before after
    lassign [draw::diff $before] x0 y0 x1 y1
    lassign [draw::contact $before] cx0 cy0 cx1 cy1
    set from [lindex [draw::columns $before] end]
    set to [lindex [draw::columns $after] 0]
    draw::rect [draw::get $before diff_layer] $from $y0 $to $y1
    draw::rect li $from $cy0 $to $cy1
    # Fill between the kit's metal1 of the two columns, where both have it
    set before_span [lindex [draw::get $before metal_spans] end]
    set after_span [lindex [draw::get $after metal_spans] 0]
    if {[llength $before_span] > 0 && [llength $after_span] > 0} {
        set y [draw::get $before y]
        draw::rect m1 $from [expr {max([lindex $before_span 0], [lindex $after_span 0]) + $y}] \
            $to [expr {min([lindex $before_span 1], [lindex $after_span 1]) + $y}]
    }
}

# Draw the n-well and its tap under the VDD rail
set p_left 1000000
set p_right -1000000
dict for {name device} $draw::devices {
    if {[dict get $device row] ne "P"} continue
    lassign [draw::diff $name] x0 y0 x1 y1
    set p_left [expr {min($p_left, $x0)}]
    set p_right [expr {max($p_right, $x1)}]
}
draw::rect nwell [expr {$p_left - 60}] [expr {$p_bottom - 110}] [expr {$p_right + 60}] [expr {$vdd_y + 70}]
draw::rect nsd $p_left [expr {$vdd_y - 29}] $p_right [expr {$vdd_y + 29}]
draw::rect nsc [expr {$p_left + 24}] [expr {$vdd_y - 17}] [expr {$p_right - 24}] [expr {$vdd_y + 17}]
draw::rect li [expr {$p_left + 8}] [expr {$vdd_y - 29}] [expr {$p_right - 8}] [expr {$vdd_y + 29}]
draw::rect mcon [expr {$p_left + 40}] [expr {$vdd_y - 17}] [expr {$p_right - 40}] [expr {$vdd_y + 17}]
draw::rect m1 $left [expr {$vdd_y - 48}] $right [expr {$vdd_y + 48}]

# Draw the substrate tap under the VSS rail
draw::rect psd [expr {$left + 40}] [expr {$vss_y - 29}] [expr {$right - 40}] [expr {$vss_y + 29}]
draw::rect psc [expr {$left + 64}] [expr {$vss_y - 17}] [expr {$right - 64}] [expr {$vss_y + 17}]
draw::rect li [expr {$left + 48}] [expr {$vss_y - 29}] [expr {$right - 48}] [expr {$vss_y + 29}]
draw::rect mcon [expr {$left + 80}] [expr {$vss_y - 17}] [expr {$right - 80}] [expr {$vss_y + 17}]
draw::rect m1 $left [expr {$vss_y - 48}] $right [expr {$vss_y + 48}]

# Double both rails in metal2
foreach y [list $vdd_y $vss_y] {
    draw::rect m2 $left [expr {$y - 48}] $right [expr {$y + 48}]
    draw::rect via1 [expr {$left + 40}] [expr {$y - 26}] [expr {$right - 40}] [expr {$y + 26}]
}

# Tie sources to the rails
dict for {name device} $draw::devices {
    if {[dict get $device row] eq "P"} {
        draw::extend_columns $name VDD $vdd_y
    } else {
        draw::extend_columns $name VSS $vss_y
    }
}

# Join gate contacts
dict for {name device} $draw::devices {
    draw::gate_bar $name
}

# Pads on edge bars and tracks, by bar
set pads [dict create]

# Draw edge bars
set bars {P {} N {}}
dict for {name nets} $edge {
    set row [draw::get $name row]
    set y $edge_y($row)
    foreach net $nets {
        draw::extend_columns $name $net $y
        # The reset drain is joined to a by its own wire below.
        if {$name eq "reset" && $net eq "a"} continue
        set x0 1000000
        set x1 -1000000
        foreach x [draw::net_columns $name $net] {
            set x0 [expr {min($x0, $x - 23)}]
            set x1 [expr {max($x1, $x + 23)}]
        }
        if {[dict exists $edge_land "$name $net"]} {
            foreach x [dict get $edge_land "$name $net"] {
                set x0 [expr {min($x0, $x - 32)}]
                set x1 [expr {max($x1, $x + 32)}]
            }
        }
        draw::hwire m1 $y $x0 $x1 28
        dict lappend bars $row [list $net $x0 $x1]
        dict lappend pads "$row $net" {*}[draw::net_columns $name $net]
    }
}
route::check_bars [dict get $bars P]
route::check_bars [dict get $bars N]

# Draw straps over the diffusion
dict for {id strap} $route::straps {
    lassign $strap net members
    set y [dict get $strap_y $id]
    set xs {}
    foreach name $members {
        foreach x [draw::net_columns $name $net] {
            if {![dict exists $draw::metal_columns $net]} {
                draw::mcon $x $y vertical
            }
            draw::via1 $x $y vertical horizontal
            lappend xs $x
        }
    }
    # Fill metal1 between the pads of joined columns
    draw::join_pads m1 $y $xs 64
    if {[dict exists $strap_land $id]} {
        lappend xs {*}[dict get $strap_land $id]
    }
    draw::hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 32}] [expr {[tcl::mathfunc::max {*}$xs] + 32}] 52
}

# Draw lines
foreach entry $route::lines {
    lassign $entry net x landings
    set ys {}
    foreach landing $landings {
        lassign $landing kind name
        switch $kind {
            edge {
                set row [draw::get $name row]
                set y $edge_y($row)
                draw::via1 $x $y horizontal vertical
                dict lappend pads "$row $net" $x
            }
            over {
                set y [dict get $strap_y $name]
            }
            track {
                set y [track_y $net]
                draw::via1 $x $y horizontal vertical
                dict lappend pads "track $net" $x
            }
            top - bottom {
                set y [dict get $gate_line_y $net]
            }
        }
        lappend ys $y
    }
    set ys [lsort -integer -unique $ys]
    draw::vwire m2 $x [lindex $ys 0] [lindex $ys end] 28
    # Fill between via pads that would leave a notch narrower than the
    # metal2 spacing.
    foreach lower [lrange $ys 0 end-1] upper [lrange $ys 1 end] {
        if {$upper - $lower < 64 + 28} {
            draw::vwire m2 $x $lower $upper 52
        }
    }
}

# Draw channel tracks
dict for {net level} $route::track {
    lassign [dict get $route::span $net] x0 x1
    draw::hwire m1 [track_y $net] $x0 $x1 28
}

# Link gates across the channel
set contacts [dict create]
foreach pair $route::links {
    lassign $pair upper lower
    set net [draw::get $upper gate_net]
    set x [route::link_x $upper $lower]
    draw::vwire li $x [draw::gate_y $lower] [draw::gate_y $upper] 68
    if {[dict exists $route::track $net]} {
        dict lappend contacts $net $x
    }
}

# Drop gate stubs to their tracks
foreach name $route::stubs {
    set net [draw::get $name gate_net]
    set x [route::stub_x $name]
    draw::vwire li $x [draw::gate_y $name] [track_y $net] 34
    dict lappend contacts $net $x
}

# Contact gate li to the tracks
# Stubs that meet a track close together share one contact.
dict for {net xs} $contacts {
    set y [track_y $net]
    set xs [lsort -integer $xs]
    set first [lindex $xs 0]
    set last $first
    foreach x [concat [lrange $xs 1 end] 1000000000] {
        if {$x - $last < 100} {
            set last $x
            continue
        }
        draw::hwire li $y [expr {$first - 17}] [expr {$last + 17}] 34
        draw::mcon $first $y
        dict lappend pads "track $net" $first
        set first $x
        set last $x
    }
}

# Join pads that sit close on one bar or track
dict for {key xs} $pads {
    lassign $key where net
    switch $where {
        P     {draw::join_pads m1 $edge_y(P) $xs 52}
        N     {draw::join_pads m1 $edge_y(N) $xs 52}
        track {draw::join_pads m1 [track_y $net] $xs 46}
    }
}

# Draw the gate lines beside the rails
# They run in metal2, since the source columns reach the rails in metal1.
foreach name [concat $top_stubs $bottom_stubs] {
    set net [draw::get $name gate_net]
    set x [route::stub_x $name]
    set y [dict get $gate_line_y $net]
    draw::vwire li $x [draw::gate_y $name] $y 34
    draw::mcon $x $y
    draw::via1 $x $y horizontal horizontal
    dict lappend gate_line_land $net $x
}
dict for {net xs} $gate_line_land {
    draw::hwire m2 [dict get $gate_line_y $net] [expr {[tcl::mathfunc::min {*}$xs] - 40}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 40}] 28
}

# Connect the reset drain to a
draw::hwire m1 $edge_y(P) [expr {[pin reset a] - 23}] [expr {[pin s1_p a first] + 23}] 28

# Label ports
# Magic's LEF pin is the metal tile at its label's lower left corner, so
# the rails are labelled whole and their pins are the rails' left ends.
proc port_label {name class use x0 y0 x1 y1 layer} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    port class $class
    port use $use
}
port_label VDD inout power $left [expr {$vdd_y - 48}] $right [expr {$vdd_y + 48}] m1
port_label VSS inout ground $left [expr {$vss_y - 48}] $right [expr {$vss_y + 48}] m1
foreach {name class use x y layer} [list \
        EN input signal [expr {$left + 20}] [track_y EN] m1 \
        VCTRL input analog [expr {$left + 20}] [dict get $gate_line_y VCTRL] m2 \
        OUT output signal [expr {$right - 20}] $edge_y(P) m1] {
    port_label $name $class $use [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}] $layer
}

# Label ring nodes for probes
# a is labelled as well, because its level with EN low is the off state
# that a fault in the reset device would change, and b so that the
# extracted netlist names all three nodes.
foreach net {a b ring} {
    set x [expr {[lindex [dict get $route::span $net] 0] + 20}]
    set y [track_y $net]
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $net c m1
}

# Equation sizing and refinement
package require Tcl 8.6
package require kerf::sizes 1.0
package require kerf::equations 1.0
package require kerf::corners 1.0
package require kerf::run 1.0
package require kerf::characterise 1.0
package require kerf::bench 1.0
package provide kerf::size 1.0
package require kerf::refine 1.0

namespace eval kerf::size {
    # Widest finger, so the layout's rows keep their height
    variable finger_max 2.5

    # Width grid of a finger
    variable grid 0.01

    # Foot width over the stage-1 NMOS width
    # A wide footer lets s1_n, which loads ring, stay narrow for the same
    # pull-down: at 4 the block ran 0.8% faster at ss than at 2 on signoff's
    # extraction and 0.9% on the hrhc one (perf/trials/stage1.md, form 3d).
    variable stack 4.0

    # Output load and the share of a fast-end period for each buffer edge
    variable load 100e-15
    variable buffer_share 0.25

    # Share of a fast-end period for the edges of a tapered buffer, one whose
    # topology sets buffer_input (perf/buffer_taper.tcl)
    variable taper_budget 0.5

    # Least NMOS width of a buffer stage
    # The kit's narrow devices drive less a micron than the characterised
    # ones: at an input share of 0.15 buffer stage 1 came out at 0.91 um and
    # never pulled buf under 0.58 V at fs.
    variable buffer_least 1.2

    # Wiring of the extraction loss: capacitance on each ring node and the
    # scale it was measured at, or empty for no referral
    variable wiring {}

    # Largest step of a refined scalar, as a fraction of the value it steps from
    variable band 0.25

    # Ring node capacitance over the buffer input at the ring's last node
    variable fanout 4.0

    # Largest share of the buffer input in the ring's last node at the
    # equations' scale of a tunable variant. The buffer does not shrink with
    # the ring, and where it dominates the node the equations err most: for
    # inverter_pmos at a 67% share (0.5 um) f0 at ss was 18% slower than
    # they said, and at 60% the tuning ratio at sf 6.9% lower, so the
    # fraction steps ran out of transients. At 50% the f0_2.2 and f0_2.6
    # cases of perf/specs.tcl met every row.
    variable floor_share 0.5

    # Design margins over the raised targets
    variable margins {f0_max 0.02 tuning_ratio 0.01 vpp_floor 0.0 out_swing 0.0}

    # Steps a scalar takes from the equations' slope or a secant
    variable steps 3

    # Resistor conductance per micron of the NMOS width that it feeds back, for
    # a fraction of 1, and the resistor switch's conductance over the resistor's
    variable resistor_unit 1e-3
    variable switch_over_resistor 2.0

    # Binding points: row, corners, tuning ends
    variable points {
        f0_max       {corners ss       ends low}
        tuning_ratio {corners {sf ff}  ends {low high}}
        vpp_floor    {corners fs       ends low}
        out_swing    {corners {ff fs}  ends low}
    }
}

# Round a width to fingers of at most finger_max on the grid
proc kerf::size::fingers {width} {
    variable finger_max
    variable grid
    set least $kerf::sizes::min_width
    set width [expr {max($width, $least)}]
    set count [expr {int(ceil($width / $finger_max - 1e-9))}]
    set finger [expr {ceil($width / $count / $grid - 1e-6) * $grid}]
    set finger [expr {max($finger, $least)}]
    return [list [expr {round($count * $finger / $grid) * $grid}] $count]
}

# Sizes dict from device widths, with fixed devices and lengths from the topology
proc kerf::size::assemble {topology variant widths} {
    variable grid
    set devices {}
    dict for {name spec} [dict get $topology devices] {
        if {[dict get $spec kind] eq "res"} {
            if {![dict exists $widths $name]} {
                error "topology: no equation sets resistor $name"
            }
            lassign [dict get $widths $name] body length
            set length [expr {ceil($length / $grid - 1e-6) * $grid}]
            dict set devices $name [list w $body l [format %.6g $length] nf 1]
            continue
        }
        if {![dict exists $topology lengths $name]} {
            error "topology: device $name has no length"
        }
        set length [dict get $topology lengths $name]
        if {[dict exists $topology fixed $name]} {
            set fixed [dict get $topology fixed $name]
            dict set devices $name [list w [dict get $fixed w] l $length nf [dict get $fixed nf]]
        } elseif {[dict exists $widths $name]} {
            lassign [fingers [dict get $widths $name]] width count
            dict set devices $name [list w [format %.6g $width] l $length nf $count]
        } else {
            error "topology: no equation or fixed size sets device $name"
        }
    }

    # Draw a stack's foot in fingers of its switching device's width, so that
    # the layout can join the two on their shared net
    dict for {node stage} [dict get $topology stages] {
        if {[llength [dict get $stage down]] != 2} continue
        lassign [dict get $stage down] switching foot
        if {[dict exists $topology fixed $switching] || [dict exists $topology fixed $foot]} continue
        set size [dict get $devices $switching]
        set finger [expr {[dict get $size w] / [dict get $size nf]}]
        set count [expr {max(1, int(round([dict get $widths $foot] / $finger)))}]
        dict set devices $foot w [format %.6g [expr {round($count * $finger / $grid) * $grid}]]
        dict set devices $foot nf $count
    }
    return [dict create kit sky130A variant $variant devices $devices]
}

# Widths of the ring, feedback and buffer for one design point
# The NMOS of stage b is the scale, and stages a and ring are set to the same
# delay with every feedback path off, as at the high end of a PMOS variant's
# tuning range. A resistor that stayed in would shrink a stage's swing as
# the stage narrows, and the equal delays would then narrow it without end.
# The feedback PMOS and its switch PMOS are the fraction times the width of
# the stage that they feed. A
# feedback resistor conducts the fraction times resistor_unit per micron of
# the scale (of buffer stage 1's NMOS across the buffer), at ss. Resistors
# are given as {body length}.
proc kerf::size::widths {topology char_slow char_fast vdd_slow vdd_fast scale fraction {others {}}} {
    # Stage NMOS widths, equal delays
    set nmos [dict create a $scale b $scale ring $scale]
    set widths {}
    for {set pass 0} {$pass < 12} {incr pass} {
        set widths [stage_widths $topology $char_slow $vdd_slow $nmos $scale $fraction]
        set buffer [buffer_widths $topology $char_fast $vdd_fast $widths $scale $fraction $others]
        set widths [dict merge $widths $buffer]
        set widths [dict merge $widths [buffer_feedback $topology $char_slow $vdd_slow $widths $fraction]]
        set sizes [raw_sizes $topology $widths]
        set result [kerf::equations::ring $char_slow $topology $sizes $vdd_slow off]
        if {[dict get $result stopped]} {
            error "equations: the ring stops at scale $scale, fraction $fraction"
        }
        lassign [dict get $result delays] delay_a delay_b delay_ring
        dict set nmos a [expr {[dict get $nmos a] * sqrt($delay_a / $delay_b)}]
        dict set nmos ring [expr {[dict get $nmos ring] * sqrt($delay_ring / $delay_b)}]
    }
    return $widths
}

# Ring widths from stage NMOS widths
proc kerf::size::stage_widths {topology char vdd nmos scale fraction} {
    variable stack
    set lengths [dict get $topology lengths]
    set widths {}
    dict for {node stage} [dict get $topology stages] {
        set up [dict get $stage up]
        set down [dict get $stage down]
        set width_n [dict get $nmos $node]
        set ratio [kerf::equations::width_ratio $char \
            [dict get $lengths [lindex $down 0]] [dict get $lengths $up]]
        dict set widths $up [expr {$ratio * $width_n}]
        if {[llength $down] == 1} {
            dict set widths $down $width_n
        } else {
            # A two-device stack gives the stage's pull-down in series
            lassign $down switching foot
            dict set widths $switching [expr {$width_n * (1.0 + 1.0 / $stack)}]
            dict set widths $foot [expr {$width_n * (1.0 + $stack)}]
        }
        set widths [dict merge $widths [feedback_widths $topology $char $vdd $node $width_n [expr {$ratio * $width_n}] $scale $fraction]]
    }
    return $widths
}

# Feedback element and switch across buffer stage 1
proc kerf::size::buffer_feedback {topology char vdd widths fraction} {
    set result {}
    dict for {node stage} [dict get $topology buffer] {
        set width_n [dict get $widths [dict get $stage down]]
        set width_p [dict get $widths [dict get $stage up]]
        set result [dict merge $result [feedback_widths $topology $char $vdd $node $width_n $width_p $width_n $fraction]]
    }
    return $result
}

# Feedback element and switch into one node, from the widths of its stage
# A PMOS element and its switch PMOS are the fraction times the stage width.
# A resistor is set from a reference NMOS width instead: the scale in the
# ring, so that its three resistors are equal and do not move the stage
# widths that they are sized from. Its switch conducts switch_over_resistor
# times the resistor, half through each device, so that the resistor sets
# the path.
proc kerf::size::feedback_widths {topology char vdd node width_n width_p reference fraction} {
    variable resistor_unit
    variable switch_over_resistor
    if {![dict exists $topology feedback $node]} {
        return {}
    }
    lassign [dict get $topology feedback $node] element switch_p switch_n
    set lengths [dict get $topology lengths]
    set widths {}
    if {[dict get $topology devices $element kind] ne "res"} {
        set width [expr {$fraction * ($width_n + $width_p)}]
        dict set widths $element $width
        dict set widths $switch_p $width
        return $widths
    }
    set resistance [expr {1.0 / max($fraction * $resistor_unit * $reference, 1e-9)}]
    dict set widths $element [resistor_geometry $char $resistance]
    set conductance [expr {$switch_over_resistor / $resistance}]
    set current_n [kerf::equations::figure $char nfet [dict get $lengths $switch_n] ieff]
    set current_p [kerf::equations::figure $char pfet [dict get $lengths $switch_p] ieff]
    dict set widths $switch_n [expr {$conductance * $vdd / (4.0 * $current_n)}]
    dict set widths $switch_p [expr {$conductance * $vdd / (4.0 * $current_p)}]
    return $widths
}

# Narrowest res_high_po body that reaches a resistance, and its length
# A value under the widest body's least resistance takes that body at its
# least length.
proc kerf::size::resistor_geometry {char resistance} {
    set least $kerf::sizes::resistor_min_length
    foreach body [dict keys $kerf::sizes::resistor_widths] {
        set length [expr {($resistance - [kerf::equations::figure $char res $body rend])
            / [kerf::equations::figure $char res $body rlen]}]
        if {$length >= $least} {
            return [list $body $length]
        }
    }
    return [list $body $least]
}

# Buffer widths from the output back
# The output stage drives the load, and each stage drives the next, within
# buffer_share of the period at the fast corner's low end. A topology that
# sets buffer_input tapers its buffer instead: the first stage's input is
# that share of the ring node that feeds it, the stages between grow
# geometrically to the output stage, and each edge takes at most
# taper_budget of the period, at the fast corner and at each corner of
# others ({char vdd} pairs), the NMOS the widest that any of them needs and
# the PMOS likewise. The skewed corners count because their slow device
# loses the edge: at sf a tapered buffer sized at ff alone left OUT's first
# fall 0.6 ns late. No stage's NMOS is narrower than buffer_least.
proc kerf::size::buffer_widths {topology char vdd ring_widths scale fraction {others {}}} {
    variable load
    variable buffer_share
    variable taper_budget
    variable buffer_least
    set sizes [raw_sizes $topology $ring_widths]
    set nodes [dict keys [dict get $topology buffer]]
    set count [llength $nodes]
    set tapered [tapered $topology]
    set share [expr {$tapered ? $taper_budget : $buffer_share}]

    # Edge budget at each corner; a buffer sized by buffer_share alone keeps
    # to the fast corner, as its variants were sized before
    if {!$tapered} {
        set others {}
    }
    set corners {}
    foreach entry [list [list $char $vdd] {*}$others] {
        lassign $entry corner_char corner_vdd
        foreach end {low high off} {
            set result [kerf::equations::ring $corner_char $topology $sizes $corner_vdd $end]
            if {![dict get $result stopped]} break
        }
        lappend corners [list $corner_char $corner_vdd [expr {$share * [dict get $result period]}]]
    }

    # Taper of the stage inputs, first to last, or none for two stages
    set taper {}
    if {$tapered} {
        set input_share [dict get $topology buffer_input]
        set first [lindex $nodes 0]
        set ring_node [dict get $topology buffer $first in]
        set own 0.0
        foreach terminal {up down} {
            lassign [kerf::equations::device $topology $sizes [dict get $topology buffer $first $terminal]] kind width length
            set own [expr {$own + [kerf::equations::gate $char $kind $length $width 1.0]}]
        }
        set feeding [expr {[kerf::equations::node_capacitance $char $topology $sizes $ring_node {} 0 0.0] - $own}]
        lassign [stage_pair $corners $topology [dict get $topology buffer [lindex $nodes end]] $load [lindex $nodes end]] width_n width_p
        set output_input [stage_input $char $topology [dict get $topology buffer [lindex $nodes end]] $width_n $width_p]
        set first_input [expr {min($input_share * $feeding, $output_input)}]
        for {set index 0} {$index < $count} {incr index} {
            lappend taper [expr {$count == 1 ? $output_input : $first_input * pow($output_input / $first_input, double($index) / ($count - 1))}]
        }
    }

    # Size from the output back: each stage drives the next one's gates
    set widths {}
    set capacitance $load
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set node [lindex $nodes $index]
        set stage [dict get $topology buffer $node]
        lassign [stage_pair $corners $topology $stage $capacitance $node] width_n width_p
        if {[llength $taper]} {
            set grow [expr {[lindex $taper $index] / [stage_input $char $topology $stage $width_n $width_p]}]
            if {$grow > 1.0} {
                set width_n [expr {$grow * $width_n}]
                set width_p [expr {$grow * $width_p}]
            }
        }
        if {$width_n < $buffer_least} {
            set width_p [expr {$width_p * $buffer_least / $width_n}]
            set width_n $buffer_least
        }
        dict set widths [dict get $stage down] $width_n
        dict set widths [dict get $stage up] $width_p
        set capacitance [stage_input $char $topology $stage $width_n $width_p]
    }
    return $widths
}

# Whether a topology tapers its buffer, by the share buffer_input
proc kerf::size::tapered {topology} {
    if {![dict exists $topology buffer_input]} {
        return 0
    }
    set share [dict get $topology buffer_input]
    if {![string is double -strict $share] || $share <= 0 || $share > 1} {
        error "topology: buffer_input '$share' is not a share between 0 and 1"
    }
    return 1
}

# NMOS and PMOS widths of a buffer stage into a load, the widest over corners
# Each corner is {char vdd budget}; at each the PMOS is the stage's width
# ratio times the NMOS that its edge needs.
proc kerf::size::stage_pair {corners topology stage capacitance node} {
    set width_n 0.0
    set width_p 0.0
    foreach corner $corners {
        lassign $corner char vdd budget
        set needed [stage_width $char $topology $stage $capacitance $vdd $budget $node]
        set width_n [expr {max($width_n, $needed)}]
        set width_p [expr {max($width_p, [stage_ratio $char $topology $stage] * $needed)}]
    }
    return [list $width_n $width_p]
}

# Width ratio of a buffer stage, from its lengths
proc kerf::size::stage_ratio {char topology stage} {
    set lengths [dict get $topology lengths]
    return [kerf::equations::width_ratio $char [dict get $lengths [dict get $stage down]] \
        [dict get $lengths [dict get $stage up]]]
}

# NMOS width of a buffer stage whose edge into a load takes the budget
proc kerf::size::stage_width {char topology stage capacitance vdd budget node} {
    set lengths [dict get $topology lengths]
    set length_n [dict get $lengths [dict get $stage down]]
    set length_p [dict get $lengths [dict get $stage up]]
    set ratio [stage_ratio $char $topology $stage]
    set current_n [kerf::equations::figure $char nfet $length_n ieff]
    set self [expr {[kerf::equations::figure $char nfet $length_n cd]
        + $ratio * [kerf::equations::figure $char pfet $length_p cd]}]
    set available [expr {2.0 * $current_n * $budget - $self * $vdd}]
    if {$available <= 0} {
        error "equations: buffer stage $node can't meet its edge time at any width"
    }
    return [expr {$capacitance * $vdd / $available}]
}

# Gate capacitance of a buffer stage, both devices
# Without a PMOS width the PMOS is the stage's width ratio times the NMOS.
proc kerf::size::stage_input {char topology stage width_n {width_p {}}} {
    set lengths [dict get $topology lengths]
    set length_n [dict get $lengths [dict get $stage down]]
    set length_p [dict get $lengths [dict get $stage up]]
    if {$width_p eq {}} {
        set width_p [expr {[stage_ratio $char $topology $stage] * $width_n}]
    }
    return [expr {[kerf::equations::gate $char nfet $length_n $width_n 1.0]
        + [kerf::equations::gate $char pfet $length_p $width_p 1.0]}]
}

# Characterisations of the skewed corners that chars holds, as {char vdd}
# The buffer is sized at ff and at these, where one device is slow.
proc kerf::size::skewed {chars} {
    set result {}
    foreach name {sf fs} {
        if {[dict exists $chars $name]} {
            lappend result [list [dict get $chars $name char] [dict get $chars $name vdd]]
        }
    }
    return $result
}

# Sizes dict with exact widths and one finger, for the equations only
proc kerf::size::raw_sizes {topology widths} {
    set devices {}
    dict for {name spec} [dict get $topology devices] {
        if {[dict get $spec kind] eq "res"} {
            set geometry [expr {[dict exists $widths $name] ? [dict get $widths $name] : [list 0.35 $kerf::sizes::resistor_min_length]}]
            lassign $geometry body length
            dict set devices $name [list w $body l $length nf 1]
            continue
        }
        set length [dict get $topology lengths $name]
        if {[dict exists $topology fixed $name]} {
            set width [dict get $topology fixed $name w]
        } elseif {[dict exists $widths $name]} {
            set width [dict get $widths $name]
        } else {
            set width $kerf::sizes::min_width
        }
        dict set devices $name [list w $width l $length nf 1]
    }
    return [dict create kit sky130A variant {} devices $devices]
}

# Equation figures of one design point at every corner it is judged at
# The OUT swing is not predicted and stands at the supply.
proc kerf::size::predict {topology chars scale fraction} {
    set slow [dict get $chars ss]
    set fast [dict get $chars ff]
    set widths [widths $topology [dict get $slow char] [dict get $fast char] \
        [dict get $slow vdd] [dict get $fast vdd] $scale $fraction [skewed $chars]]
    set sizes [raw_sizes $topology $widths]
    set figures {}
    dict for {corner entry} $chars {
        foreach end {low high} {
            set result [kerf::equations::ring [dict get $entry char] $topology $sizes [dict get $entry vdd] $end]
            dict set figures $corner $end [dict create f0 [dict get $result f] \
                vpp [dict get $result swings ring] out [dict get $entry vdd]]
        }
    }
    return [list $widths [refer $figures [referral $topology $chars $scale $fraction]]]
}

# Referral of f0 to the scale at which the extraction loss was measured
# The loss is a ratio taken at one scale, but the wiring capacitance on a
# ring node does not shrink with the ring, so a narrower ring loses more.
# Under the loss's scale the factor is rho(loss scale) / rho(scale), with
# rho the equations' f0 at ss and the low end without the wiring over f0
# with it. Over it the factor stays 1, because the fixed wiring resistance
# then drives more gate: on the hrhc extraction the loss at ss moved only
# from 1.407 to 1.410 between scales of 3.3 and 4.8 um, where the
# capacitance alone would have lowered it by 4%.
proc kerf::size::referral {topology chars scale fraction} {
    variable wiring
    if {![dict size $wiring]} {
        return 1.0
    }
    set capacitance [dict get $wiring capacitance]
    set at [dict get $wiring scale]
    if {$scale >= $at} {
        return 1.0
    }
    return [expr {[wiring_ratio $topology $chars $at $fraction $capacitance]
        / [wiring_ratio $topology $chars $scale $fraction $capacitance]}]
}

# f0 without the wiring over f0 with it, from the equations at ss and the low end
proc kerf::size::wiring_ratio {topology chars scale fraction capacitance} {
    set slow [dict get $chars ss]
    set fast [dict get $chars ff]
    set widths [widths $topology [dict get $slow char] [dict get $fast char] \
        [dict get $slow vdd] [dict get $fast vdd] $scale $fraction [skewed $chars]]
    set sizes [raw_sizes $topology $widths]
    set bare [kerf::equations::ring [dict get $slow char] $topology $sizes [dict get $slow vdd] low]
    set wired [kerf::equations::ring [dict get $slow char] $topology $sizes [dict get $slow vdd] low $capacitance]
    if {[dict get $bare stopped] || [dict get $wired stopped]} {
        error "equations: the ring stops at scale $scale, fraction $fraction"
    }
    return [expr {[dict get $bare f] / [dict get $wired f]}]
}

# Figures by corner and end with every f0 times a factor
proc kerf::size::refer {figures factor} {
    dict for {corner ends} $figures {
        dict for {end found} $ends {
            if {[dict exists $found f0]} {
                dict set figures $corner $end f0 [expr {[dict get $found f0] * $factor}]
            }
        }
    }
    return $figures
}

# Worst slack of each row over its corners, from figures by corner and end
# A slack is the figure over its target, less 1; the least one is the worst.
proc kerf::size::slacks {figures targets} {
    variable points
    set result {}
    dict for {row point} $points {
        if {![dict exists $targets $row]} continue
        set worst {}
        set where {}
        foreach corner [dict keys [dict get $targets $row]] {
            set value [row_figure $figures $row $corner]
            set target [dict get $targets $row $corner]
            set slack [expr {$value / $target - 1.0}]
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
                set where $corner
            }
        }
        if {$worst ne {}} {
            dict set result $row [list $worst $where]
        }
    }
    return $result
}

# One row's figure at one corner
proc kerf::size::row_figure {figures row corner} {
    set ends [expr {$row eq "tuning_ratio" ? {low high} : {low}}]
    foreach end $ends {
        if {![dict exists $figures $corner $end]} {
            error "no figures at corner $corner, $end end of the tuning range"
        }
    }
    switch $row {
        f0_max {return [dict get $figures $corner low f0]}
        tuning_ratio {
            set high [dict get $figures $corner high f0]
            if {$high <= 0} {
                return 0.0
            }
            return [expr {[dict get $figures $corner low f0] / $high}]
        }
        vpp_floor {return [dict get $figures $corner low vpp]}
        out_swing {return [dict get $figures $corner low out]}
    }
    error "unknown row $row"
}

# Worst slack of one row from the equations at a design point
# A point where the equations stop the ring, or where its widths run off to
# no finite value, counts as a full miss.
proc kerf::size::equation_slack {topology chars targets row scale fraction} {
    if {[catch {predict $topology $chars $scale $fraction} result options]} {
        if {[string match "equations: the ring stops*" $result]
            || [lindex [dict get $options -errorcode] 0] eq "ARITH"} {
            return -1.0
        }
        return -options $options $result
    }
    lassign $result widths figures
    return [lindex [dict get [slacks $figures $targets] $row] 0]
}

# Solve an increasing function for zero by bisection between two values
proc kerf::size::bisect {function low high} {
    for {set pass 0} {$pass < 24} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] < 0.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Zero of an increasing function between two values, or the nearer end
proc kerf::size::solve {function low high} {
    if {[{*}$function $high] < 0.0} {
        return $high
    }
    if {[{*}$function $low] >= 0.0} {
        return $low
    }
    return [bisect $function $low $high]
}

# Share of the buffer input in the capacitance of the node that feeds it
proc kerf::size::buffer_share {topology chars scale fraction} {
    set slow [dict get $chars ss]
    set fast [dict get $chars ff]
    set char [dict get $slow char]
    set vdd [dict get $slow vdd]
    set widths [widths $topology $char [dict get $fast char] $vdd [dict get $fast vdd] $scale $fraction [skewed $chars]]
    set sizes [raw_sizes $topology $widths]
    set first [lindex [dict keys [dict get $topology buffer]] 0]
    set node [dict get $topology buffer $first in]
    set total [kerf::equations::node_capacitance $char $topology $sizes $node {} 0 0.0]
    set buffer 0.0
    foreach name [list [dict get $topology buffer $first up] [dict get $topology buffer $first down]] {
        lassign [kerf::equations::device $topology $sizes $name] kind width length
        set buffer [expr {$buffer + [kerf::equations::gate $char $kind $length $width 1.0]}]
    }
    return [expr {$buffer / $total}]
}

# Equation design: the fraction for the tuning ratio, then the scale
# The scale is the least one at which the equations meet f0_max, but no more
# than where the ring's last node is fanout times the buffer input: the ring
# loads itself, so f0 rises slowly with the scale, and a small error in the
# equations would otherwise ask for a very wide ring. For a tunable variant
# it is not less than where the buffer input makes up floor_share of that
# node. A tapered buffer keeps its input a fixed share of that node, so
# neither bound applies, and the wiring referral alone keeps the ring from
# shrinking. The refinement then trims the scale against f0_max.
proc kerf::size::design {topology chars targets} {
    variable fanout
    variable floor_share
    variable aims
    variable wiring
    set tuning [dict exists $targets tuning_ratio]
    set resistor [expr {!$tuning && [dict exists $topology feedback]}]
    set tapered [tapered $topology]
    set scale 4.0
    set fraction 0.0
    set notes {}
    set least_scale 0.5
    set most_scale 30.0
    set share [expr {1.0 / (1.0 + $fanout)}]
    for {set pass 0} {$pass < 3} {incr pass} {
        if {$tuning} {
            # Keep to the rising side of the ratio's peak
            set best -1e9
            set peak 0.05
            for {set trial 0.05} {$trial <= 1.5} {set trial [expr {$trial + 0.05}]} {
                set value [equation_slack $topology $chars $targets tuning_ratio $scale $trial]
                if {$value > $best} {
                    set best $value
                    set peak $trial
                }
            }
            if {$best < 0.0} {
                set fraction $peak
                lappend notes [format "the equations' tuning ratio peaks under its target, at fraction %.2f" $peak]
            } else {
                set fraction [bisect [list apply {{topology chars targets scale fraction} {
                    kerf::size::equation_slack $topology $chars $targets tuning_ratio $scale $fraction
                }} $topology $chars $targets $scale] 0.0 $peak]
            }
        } elseif {$resistor} {
            # Take the resistor down until the Vpp slack falls to its aim
            set aim [lindex [dict get $aims vpp_floor] 0]
            set fraction [solve [list apply {{topology chars targets scale aim fraction} {
                expr {$aim - [kerf::size::equation_slack $topology $chars $targets vpp_floor $scale $fraction]}
            }} $topology $chars $targets $scale $aim] 0.01 1.0]
        }

        set speed [solve [list apply {{topology chars targets fraction scale} {
            kerf::size::equation_slack $topology $chars $targets f0_max $scale $fraction
        }} $topology $chars $targets $fraction] $least_scale $most_scale]
        if {$tapered} {
            # Where no scale meets f0_max, start from the loss's scale, where
            # the extracted block was measured; without a loss, from the knee
            # of the curve, past which the ring only costs energy
            if {$speed >= $most_scale && [dict size $wiring]} {
                set speed [dict get $wiring scale]
            } elseif {$speed >= $most_scale} {
                set ceiling [equation_slack $topology $chars $targets f0_max $most_scale $fraction]
                set speed [solve [list apply {{topology chars targets fraction ceiling scale} {
                    expr {(1.0 + [kerf::size::equation_slack $topology $chars $targets f0_max $scale $fraction])
                        - 0.99 * (1.0 + $ceiling)}
                }} $topology $chars $targets $fraction $ceiling] $least_scale $most_scale]
            }
            # Stay within half the loss's scale, under which the loss is not
            # known: at 2.6 GHz the equations asked for 1.19 um, where they
            # put the tuning ratio 6% high and the refinement ran out of
            # transients 0.1% short
            if {[dict size $wiring]} {
                set speed [expr {max($speed, 0.5 * [dict get $wiring scale])}]
            }
            set scale $speed
            continue
        }
        set loading [solve [list apply {{topology chars share fraction scale} {
            expr {$share - [kerf::size::buffer_share $topology $chars $scale $fraction]}
        }} $topology $chars $share $fraction] $least_scale $most_scale]
        set floor $least_scale
        if {$tuning} {
            set floor [solve [list apply {{topology chars share fraction scale} {
                expr {$share - [kerf::size::buffer_share $topology $chars $scale $fraction]}
            }} $topology $chars $floor_share $fraction] $least_scale $most_scale]
        }
        set scale [expr {max(min($loading, $speed), $floor)}]
    }
    if {[dict exists $targets f0_max]} {
        # The bisection leaves the scale within a hair of the target, so only
        # a shortfall of 0.1% or more is reported
        set slack [equation_slack $topology $chars $targets f0_max $scale $fraction]
        if {$slack <= -0.001} {
            lappend notes [format "the equations put f0_max %.1f%% under its target" [expr {-$slack * 100}]]
        }
    }
    return [list $scale $fraction [lsort -unique $notes]]
}

# SPICE subcircuit of a sized topology, one instance a finger as xschem writes it
proc kerf::size::subckt {cell topology sizes} {
    set geometry [kerf::characterise::geometry]
    set lines [list ".subckt $cell [join [dict get $topology ports]]"]
    dict for {name spec} [dict get $topology devices] {
        set size [dict get $sizes devices $name]
        if {[dict get $spec kind] eq "res"} {
            set model [kerf::sizes::model res [dict get $size w]]
            set nets [lmap terminal {p n b} {dict get $spec $terminal}]
            lappend lines "X$name [join $nets] $model L=[dict get $size l] mult=1"
            continue
        }
        if {[dict get $spec kind] eq "mim"} {
            set nets [lmap terminal {c0 c1} {dict get $spec $terminal}]
            lappend lines "X$name [join $nets] [kerf::sizes::model mim] W=[dict get $size w] L=[dict get $size l]"
            continue
        }
        set count [dict get $size nf]
        set width [format %.10g [expr {[dict get $size w] / double($count)}]]
        set model [kerf::sizes::model [dict get $spec kind]]
        set nets [list [dict get $spec d] [dict get $spec g] [dict get $spec s] [dict get $spec b]]
        for {set finger 1} {$finger <= $count} {incr finger} {
            set instance [expr {$count == 1 ? $name : "${name}_f$finger"}]
            lappend lines "X$instance [join $nets] $model L=[dict get $size l] W=$width nf=1 $geometry"
        }
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# Deck of the binding points at one corner
# The measures are those of the tune bench: frequency over four periods
# after the first two, swings over the last 2 ns of each transient. The
# models come from the kit's library unless setup lines are given.
proc kerf::size::deck {corner ends pdk_root pdk {setup {}} {include ring.spice} {cell ring}} {
    set vdd [dict get $corner vdd]
    if {![llength $setup]} {
        set setup [list {*}[kerf::corners::model_lines $corner $pdk_root $pdk] \
            ".temp [dict get $corner temp]" ".param vdd=$vdd"]
    }
    set lines [list "* kerf binding points, corner [dict get $corner name]" {*}$setup \
        ".param vc=0" \
        ".include $include" \
        "Vdd vdd 0 {vdd}" "Vss vss 0 0" \
        "Ven en 0 pwl(0 0 100p 0 120p {vdd})" \
        "Vc vctrl 0 {vc}" \
        "Xdut vdd vss en vctrl out $cell" \
        "Cload out 0 100f" \
        ".control" \
        "set vmid = [expr {$vdd / 2.0}]"]
    foreach end $ends {
        set control [expr {$end eq "low" ? 0 : $vdd}]
        lappend lines "alterparam vc = $control" {*}[point_lines $end]
    }
    lappend lines "echo \"points done\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Control lines of one binding point: a transient, its swings and f0
proc kerf::size::point_lines {end} {
    return [list \
        "reset" \
        "tran 2p 6n 0 2p" \
        "meas tran ring_top max v(xdut.ring) from=4n to=6n" \
        "meas tran ring_bottom min v(xdut.ring) from=4n to=6n" \
        "meas tran out_top max v(out) from=4n to=6n" \
        "meas tran out_bottom min v(out) from=4n to=6n" \
        "let vpp = ring_top - ring_bottom" \
        "let outpp = out_top - out_bottom" \
        {*}[frequency_lines] \
        "echo \"point $end f0 \$&f0 vpp \$&vpp out \$&outpp\""]
}

# Control lines that set f0 from the ring's rising mid-supply crossings
# f0 is taken over four periods after the first two, and is 0 for a ring
# with fewer than seven rising crossings, so a stopped ring still prints.
# The count is rounded, because mean times length can land just under a
# whole number.
proc kerf::size::frequency_lines {} {
    return [list \
        "let level = v(xdut.ring) - \$vmid" \
        "let points = length(level)" \
        "let before = level\[0,points-2\]" \
        "let after = level\[1,points-1\]" \
        "let rising = (before lt 0) and (after ge 0)" \
        "let crossings = floor(mean(rising) * length(rising) + 0.5)" \
        "let f0 = 0" \
        "if crossings ge 7" \
        "  meas tran third when v(xdut.ring)=\$vmid rise=3" \
        "  meas tran seventh when v(xdut.ring)=\$vmid rise=7" \
        "  let f0 = 4 / (seventh - third)" \
        "end"]
}

# Figures that a binding-point run printed, by end
proc kerf::size::parse_points {text ends} {
    set figures {}
    set done 0
    foreach line [split $text \n] {
        if {$line eq "points done"} {
            set done 1
            continue
        }
        if {![string match "point *" $line]} continue
        if {![regexp {^point (low|high) f0 (\S+) vpp (\S+) out (\S+)$} $line -> end f0 vpp out]} {
            error "binding-point line '$line' is not 'point END f0 F vpp V out V'"
        }
        foreach {name value} [list f0 $f0 vpp $vpp out $out] {
            if {![kerf::sizes::finite $value]} {
                error "binding-point line '$line': $name '$value' is not a number"
            }
        }
        dict set figures $end [dict create f0 [expr {double($f0)}] vpp [expr {double($vpp)}] out [expr {double($out)}]]
    }
    if {!$done} {
        error "binding-point output has no end line; the run did not finish"
    }
    foreach end $ends {
        if {![dict exists $figures $end]} {
            error "binding-point output has no $end end"
        }
    }
    return $figures
}

# Corners and ends that the binding points need
# A row's corners are those of its targets, so a corner added to the targets
# joins the points.
proc kerf::size::needed {targets} {
    variable points
    set needed {}
    dict for {row point} $points {
        if {![dict exists $targets $row]} continue
        foreach corner [dict keys [dict get $targets $row]] {
            foreach end [dict get $point ends] {
                if {![dict exists $needed $corner] || $end ni [dict get $needed $corner]} {
                    dict lappend needed $corner $end
                }
            }
        }
    }
    return $needed
}

# Simulate the binding points of one sized design on the schematic
proc kerf::size::simulate {topology sizes corners targets folder pdk_root pdk jobs} {
    file mkdir $folder
    kerf::run::spill [file join $folder sizes.tcl] [sizes_text $sizes {}]
    set needed [needed $targets]
    set transients 0
    dict for {name ends} $needed {
        set run [file join $folder $name]
        file mkdir $run
        kerf::run::spill [file join $run ring.spice] [subckt ring $topology $sizes]
        kerf::run::spill [file join $run points.sp] [deck [kerf::corners::get $corners $name] $ends $pdk_root $pdk]
        incr transients [llength $ends]
    }
    return [list [run_points $folder $needed $jobs] $transients]
}

# Run the points.sp deck of each corner folder and read its figures by corner
proc kerf::size::run_points {folder needed jobs} {
    set tasks {}
    dict for {name ends} $needed {
        set run [file join $folder $name]
        lappend tasks [list "corner $name" $run [file join $run points.sp]]
    }
    set logs [kerf::run::logs $tasks $jobs]
    set figures {}
    dict for {name ends} $needed {
        dict set figures $name [parse_points [dict get $logs "corner $name"] $ends]
    }
    return $figures
}

# Text of a sizes file
# A record of the sizing run, when given, follows the devices as the key
# sizing: its scale, fraction, transient count and feedback window.
proc kerf::size::sizes_text {sizes header {record {}}} {
    set lines $header
    lappend lines "kit [dict get $sizes kit]" "variant [dict get $sizes variant]" "devices \{"
    dict for {name size} [dict get $sizes devices] {
        lappend lines [format "    %-8s {w %-6s l %-4s nf %s}" $name [dict get $size w] [dict get $size l] [dict get $size nf]]
    }
    lappend lines "\}"
    if {[dict size $record]} {
        lappend lines "sizing \{"
        dict for {key value} $record {
            lappend lines [format "    %-10s %s" $key [list $value]]
        }
        lappend lines "\}"
    }
    return [join $lines \n]\n
}

# Extraction loss
# The loss file holds, for each corner and tuning end, a figure on the
# schematic and on the extracted block, from tune bench runs of one design,
# and under burst each corner's burst bench figures on both views.

# Read a loss file, which must hold every corner named
proc kerf::size::read_loss {path corners} {
    set loss [kerf::sizes::read_dict $path "extraction loss"]
    foreach key {corners wiring scale} {
        if {![dict exists $loss $key]} {
            error "extraction loss file $path: no $key"
        }
    }
    if {![string is double -strict [dict get $loss scale]] || [dict get $loss scale] <= 0} {
        error "extraction loss file $path: scale '[dict get $loss scale]' is not a width in um"
    }
    if {![string is double -strict [dict get $loss wiring]] || [dict get $loss wiring] < 0} {
        error "extraction loss file $path: wiring '[dict get $loss wiring]' is not a capacitance"
    }
    foreach corner $corners {
        if {![dict exists $loss corners $corner]} {
            error "extraction loss file $path: no corner $corner"
        }
    }
    dict for {corner ends} [dict get $loss corners] {
        foreach end {low high} {
            foreach figure {f0 vpp out} {
                foreach view {schematic extracted} {
                    if {![dict exists $ends $end $figure $view]} {
                        error "extraction loss file $path: corner $corner has no $view $figure at the $end end"
                    }
                    set value [dict get $ends $end $figure $view]
                    if {![kerf::sizes::finite $value] || $value <= 0} {
                        error "extraction loss file $path: corner $corner $end $figure $view is '$value', not a positive number"
                    }
                }
            }
        }
    }
    dict for {corner ends} [dict get $loss corners] {
        if {![dict exists $ends burst]} {
            error "extraction loss file $path: corner $corner has no burst figures (make loss writes them)"
        }
        foreach figure [dict get $kerf::bench::figures burst] {
            foreach view {schematic extracted} {
                if {![dict exists $ends burst $figure $view]} {
                    error "extraction loss file $path: corner $corner has no $view $figure in its burst figures"
                }
                set value [dict get $ends burst $figure $view]
                if {![kerf::sizes::finite $value] || $value <= 0} {
                    error "extraction loss file $path: corner $corner burst $figure $view is '$value', not a positive number"
                }
            }
        }
    }
    return $loss
}

# Whether a variant tunes: a feedback PMOS with its gate on VCTRL
proc kerf::size::tunable {topology} {
    if {![dict exists $topology feedback]} {
        return 0
    }
    dict for {node path} [dict get $topology feedback] {
        set element [dict get $topology devices [lindex $path 0]]
        if {[dict get $element kind] eq "pfet" && [dict get $element g] eq "VCTRL"} {
            return 1
        }
    }
    return 0
}

# Corners, rows and schematic targets of a variant, with the limits and the
# loss that they come from
proc kerf::size::specification {topology limits_path loss_path} {
    set corners [kerf::corners::read $limits_path]
    set limits [kerf::corners::limits $limits_path]
    set rows {f0_max vpp_floor out_swing}
    if {[tunable $topology]} {
        lappend rows tuning_ratio
    }
    set loss [read_loss $loss_path [dict keys $corners]]
    return [dict create corners $corners rows $rows limits $limits loss $loss targets [targets $limits $loss $rows]]
}

# Targets on the schematic: each limit times schematic over extracted, plus margin
# Each row has targets at its binding corners, or at the corners given.
proc kerf::size::targets {limits loss rows {corners {}}} {
    variable points
    variable margins
    set targets {}
    foreach row $rows {
        if {![dict exists $limits $row]} {
            error "the specification has no lower limit for row $row"
        }
        set limit [dict get $limits $row]
        set row_corners $corners
        if {![llength $row_corners]} {
            set row_corners [dict get $points $row corners]
        }
        foreach corner $row_corners {
            if {![dict exists $loss corners $corner]} {
                error "the extraction loss has no corner $corner"
            }
            set ends [dict get $loss corners $corner]
            set figures {}
            foreach view {schematic extracted} {
                set low [dict get $ends low f0 $view]
                set high [dict get $ends high f0 $view]
                dict set figures $view [dict create \
                    f0_max $low tuning_ratio [expr {$low / $high}] \
                    vpp_floor [dict get $ends low vpp $view] \
                    out_swing [dict get $ends low out $view]]
            }
            set factor [expr {[dict get $figures schematic $row] / [dict get $figures extracted $row]}]
            set target [expr {$limit * $factor * (1.0 + [dict get $margins $row])}]
            if {$row eq "f0_max"} {
                set target [expr {$target * 1e9}]
            }
            dict set targets $row $corner $target
        }
    }
    return $targets
}

# Figures at both tuning ends from a tune bench log
proc kerf::size::parse_tune_log {text} {
    set rows [tune_rows $text]
    set result {}
    foreach end {low high} row [list [lindex $rows 0] [lindex $rows end]] {
        lassign $row vctrl f0 vpp out
        dict set result $end [dict create f0 $f0 vpp $vpp out $out]
    }
    return $result
}

# Every point line of a tune log, {vctrl f0 vpp out} in rising VCTRL
# A stopped ring's point has f0 0.
proc kerf::size::tune_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match "point vctrl *" $line]} continue
        if {[regexp {^point vctrl (\S+) V f0 (\S+) GHz vpp (\S+) V out (\S+) V$} $line -> vctrl f0 vpp out]} {
        } elseif {[regexp {^point vctrl (\S+) V stopped vpp (\S+) V out (\S+) V$} $line -> vctrl vpp out]} {
            set f0 0
        } else {
            error "tune log line '$line' is not a point line"
        }
        foreach value [list $vctrl $f0 $vpp $out] {
            if {![kerf::sizes::finite $value]} {
                error "tune log line '$line' holds '$value', not a number"
            }
        }
        lappend rows [list $vctrl $f0 $vpp $out]
    }
    if {[llength $rows] < 2} {
        error "tune log has [llength $rows] point lines, not both ends of the range"
    }
    return [lsort -real -index 0 $rows]
}

# Figures of a burst bench log, each of them positive
# A ring that did not start gives no first crossing, and no loss can be
# taken from that, so the bench's line saying so is an error here.
proc kerf::size::parse_burst_log {text where} {
    if {[regexp -line {^first crossing not found: } $text]} {
        error "$where: first crossing not found, so the burst figures give no loss"
    }
    set found [kerf::bench::require $text [dict get $kerf::bench::figures burst] $where]
    dict for {name value} $found {
        if {$value <= 0} {
            error "$where: $name = $value, not a positive number"
        }
    }
    return $found
}

# Mean capacitance on the ring nodes of an extracted netlist, wiring and coupling
proc kerf::size::wiring {text nodes} {
    set totals {}
    foreach node $nodes {
        dict set totals $node 0.0
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} continue
        if {![kerf::sizes::finite $value]} {
            error "extracted netlist line '$line': value '$value' is not a number"
        }
        foreach node $nodes {
            foreach net [list $first $second] {
                if {$net eq $node || [string match "${node}__*" $net]} {
                    dict set totals $node [expr {[dict get $totals $node] + $value}]
                }
            }
        }
    }
    set sum 0.0
    dict for {node total} $totals {
        if {$total <= 0} {
            error "extracted netlist has no capacitance on node $node"
        }
        set sum [expr {$sum + $total}]
    }
    return [expr {$sum / [llength $nodes]}]
}

# Text of a loss file
# scale is that of the design measured, which kerf size compares with its own.
proc kerf::size::loss_text {corners wiring scale notes} {
    set lines [list "# Extraction loss of the uwb_ring block" \
        "# Written by bin/kerf loss; kerf size raises its schematic targets and scales its burst limits by it." {*}[lmap note $notes {string cat "# " $note}] \
        "scale $scale" "wiring [format %.4g $wiring]" "corners \{"]
    dict for {corner ends} $corners {
        lappend lines "    $corner \{"
        dict for {end views} $ends {
            set parts {}
            dict for {figure pair} $views {
                lappend parts "$figure \{schematic [dict get $pair schematic] extracted [dict get $pair extracted]\}"
            }
            lappend lines "        $end \{[join $parts { }]\}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Corners whose ring Vpp lies under a floor, worst first
# figures holds the low end of each corner; a corner that it lacks is an
# error, so a run that printed nothing never passes.
proc kerf::size::vpp_under {figures corners floor} {
    set under {}
    foreach corner $corners {
        if {![dict exists $figures $corner low vpp]} {
            error "no ring Vpp at corner $corner"
        }
        set vpp [dict get $figures $corner low vpp]
        if {![kerf::sizes::finite $vpp]} {
            error "ring Vpp at corner $corner is '$vpp', not a number"
        }
        if {$vpp < $floor} {
            lappend under [list $corner $vpp]
        }
    }
    return [lsort -real -index 1 $under]
}

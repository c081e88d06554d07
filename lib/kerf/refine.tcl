# Refinement against simulated binding points
package require Tcl 8.6
package require kerf::size 1.0
package provide kerf::refine 1.0

# Refinement
# Each scalar takes at most three steps. The first step of a scalar, and any
# step whose measured points do not bracket the aim, follows the slope of the
# equations; a secant is taken only between two measured points on either
# side of the aim, so it never extrapolates past them. Every step is clamped
# to the band around the equations' value, and a clamped step is reported as
# an equation error.
# A resistor variant refines its resistor against Vpp and aims 60% over the
# floor's target, because OUT collapses long before the ring's Vpp reaches
# the floor: at scale 2.5 um and fraction 0.1 the ring swung 0.97 V at ss
# but OUT only 0.37 V (perf/resistor_aim.tcl).
namespace eval kerf::size {
    variable aims {tuning_ratio {0.004 0.0 0.012} f0_max {0.02 0.0 0.05} vpp_floor {0.60 0.50 0.70}}
    variable budget 40
}

# Next value of a scalar, or {} when no step is left
proc kerf::size::next_value {measured aim slope origin} {
    variable band
    set least [expr {$origin * (1.0 - $band)}]
    set most [expr {$origin * (1.0 + $band)}]
    lassign [lindex $measured end] last_x last_g

    # Secant between the closest bracketing pair
    set below {}
    set above {}
    foreach point $measured {
        lassign $point x g
        if {$g < $aim && ($below eq {} || abs($x - $last_x) < abs([lindex $below 0] - $last_x))} {
            set below $point
        }
        if {$g >= $aim && ($above eq {} || abs($x - $last_x) < abs([lindex $above 0] - $last_x))} {
            set above $point
        }
    }
    if {$below ne {} && $above ne {}} {
        lassign $below x0 g0
        lassign $above x1 g1
        set value [expr {$x0 + ($aim - $g0) * ($x1 - $x0) / ($g1 - $g0)}]
        set how secant
    } else {
        if {$slope == 0.0} {
            return [list {} "the equations give no slope"]
        }
        set value [expr {$last_x + ($aim - $last_g) / $slope}]
        set how equations
    }

    # Clamp to the band
    set error {}
    if {$value < $least} {
        set error [format "equation error: the step asks for %.3g, under %.0f%% of the equations' %.3g" $value [expr {(1.0 - $band) * 100}] $origin]
        set value $least
    } elseif {$value > $most} {
        set error [format "equation error: the step asks for %.3g, over %.0f%% of the equations' %.3g" $value [expr {(1.0 + $band) * 100}] $origin]
        set value $most
    }
    foreach point $measured {
        if {abs([lindex $point 0] - $value) < 1e-6 * max(1.0, abs($value))} {
            return [list {} [expr {$error ne {} ? $error : "the step lands on a measured point"}]]
        }
    }
    return [list $value $how $error]
}

# Whether a slack lies in the accepted band of its row
proc kerf::size::accepted {row slack} {
    variable aims
    lassign [dict get $aims $row] aim least most
    return [expr {$slack >= $least && $slack <= $most}]
}

# Slope of a row's slack against one scalar, from the equations
proc kerf::size::equation_slope {topology chars targets row scale fraction which} {
    set step 0.05
    if {$which eq "fraction"} {
        set up [equation_slack $topology $chars $targets $row $scale [expr {$fraction * (1 + $step)}]]
        set down [equation_slack $topology $chars $targets $row $scale [expr {$fraction * (1 - $step)}]]
        return [expr {($up - $down) / (2 * $step * $fraction)}]
    }
    set up [equation_slack $topology $chars $targets $row [expr {$scale * (1 + $step)}] $fraction]
    set down [equation_slack $topology $chars $targets $row [expr {$scale * (1 - $step)}] $fraction]
    return [expr {($up - $down) / (2 * $step * $scale)}]
}

# Refine the scale and the feedback fraction against simulated binding points
# evaluate is called with scale, fraction and a label and returns the figures
# by corner and end and the number of transients. say is called with progress.
proc kerf::size::refine {topology chars targets scale fraction evaluate say} {
    variable steps
    variable aims
    variable budget
    set origin [dict create scale $scale fraction $fraction]
    set transients 0
    set points {}
    set errors {}

    # Equation point
    lassign [{*}$evaluate $scale $fraction equations] figures count
    incr transients $count
    set per_point $count
    set slacks [slacks $figures $targets]
    lappend points [dict create scale $scale fraction $fraction figures $figures slacks $slacks step equations]
    {*}$say [describe equations $scale $fraction $slacks $transients]

    set scalars {}
    if {[dict exists $targets tuning_ratio]} {
        lappend scalars fraction tuning_ratio
    } elseif {[dict exists $topology feedback]} {
        lappend scalars fraction vpp_floor
    }
    lappend scalars scale f0_max
    foreach {which row} $scalars {
        # Points measured so far with the other scalar as it stands
        set other [expr {$which eq "scale" ? "fraction" : "scale"}]
        set current [lindex $points end]
        set measured {}
        foreach point $points {
            if {[dict get $point $other] == [dict get $current $other]} {
                lappend measured [list [dict get $point $which] [lindex [dict get $point slacks $row] 0]]
            }
        }
        lassign [dict get $aims $row] aim
        for {set step 1} {$step <= $steps} {incr step} {
            set last [lindex $points end]
            if {[accepted $row [lindex [dict get $last slacks $row] 0]]} break
            if {$transients + $per_point > $budget} {
                {*}$say "stopping: another step would pass the budget of $budget transients"
                break
            }
            set slope [equation_slope $topology $chars $targets $row [dict get $last scale] [dict get $last fraction] $which]
            lassign [next_value $measured $aim $slope [dict get $origin $which]] value how error
            if {$value eq {}} {
                {*}$say "no $which step: $how"
                if {[string match "equation error*" $how]} {
                    lappend errors "$which: $how"
                }
                break
            }
            if {$error ne {}} {
                lappend errors "$which: $error"
                {*}$say $error
            }
            set scale [dict get $last scale]
            set fraction [dict get $last fraction]
            set $which $value
            lassign [{*}$evaluate $scale $fraction "$which-$step"] figures count
            incr transients $count
            set slacks [slacks $figures $targets]
            lappend points [dict create scale $scale fraction $fraction figures $figures slacks $slacks step "$which $step ($how)"]
            lappend measured [list $value [lindex [dict get $slacks $row] 0]]
            {*}$say [describe "$which step $step ($how)" $scale $fraction $slacks $transients]
        }
    }
    return [dict create points $points transients $transients errors $errors \
        chosen [choose $points] window [window $points $targets]]
}

# Progress line of one simulated point
proc kerf::size::describe {label scale fraction slacks transients} {
    set parts {}
    dict for {row entry} $slacks {
        lassign $entry slack corner
        lappend parts [format "%s %+.1f%% at %s" $row [expr {$slack * 100}] $corner]
    }
    return [format "%s: scale %.3f um, fraction %.3f; %s; %d transients so far" $label $scale $fraction [join $parts {, }] $transients]
}

# Point to write: the smallest one that meets every row, else the least short
proc kerf::size::choose {points} {
    set keys {}
    set index 0
    foreach point $points {
        set worst [worst $point]
        if {$worst >= 0.0} {
            lappend keys [list 0 [dict get $point scale] [dict get $point fraction] $index]
        } else {
            lappend keys [list 1 [expr {-$worst}] 0.0 $index]
        }
        incr index
    }
    set keys [lsort -real -index 2 $keys]
    set keys [lsort -real -index 1 $keys]
    set keys [lsort -integer -index 0 $keys]
    return [lindex $keys 0 3]
}

# Least slack of a point over its rows
proc kerf::size::worst {point} {
    set worst 1e9
    dict for {row entry} [dict get $point slacks] {
        set worst [expr {min($worst, [lindex $entry 0])}]
    }
    return $worst
}

# Feedback window from the points measured at the equations' scale
# The lower edge is where the tuning ratio meets its target and the upper
# edge where f0_max does; an edge that no measured pair brackets is open.
proc kerf::size::window {points targets} {
    set scale [dict get [lindex $points 0] scale]
    set rows {}
    foreach point $points {
        if {![dict exists $point slacks tuning_ratio] || [dict get $point scale] != $scale} continue
        lappend rows [list [dict get $point fraction] \
            [lindex [dict get $point slacks tuning_ratio] 0] \
            [lindex [dict get $point slacks f0_max] 0]]
    }
    if {![llength $rows]} {
        return {}
    }
    set rows [lsort -real -index 0 -unique $rows]
    return [dict create scale $scale lower [edge $rows 1 1] upper [edge $rows 2 0] \
        fractions [lmap row $rows {lindex $row 0}]]
}

# Fraction where one slack column crosses zero between two measured points
# An edge that no measured pair brackets is given as a bound past the
# measured fractions: "under" or "over" the nearest one.
proc kerf::size::edge {rows column rising} {
    set previous {}
    foreach row $rows {
        if {$previous ne {}} {
            set x0 [lindex $previous 0]
            set g0 [lindex $previous $column]
            set x1 [lindex $row 0]
            set g1 [lindex $row $column]
            if {($g0 < 0.0) != ($g1 < 0.0)} {
                return [format %.3f [expr {$x0 - $g0 * ($x1 - $x0) / ($g1 - $g0)}]]
            }
        }
        set previous $row
    }
    set least [lindex $rows 0 0]
    set most [lindex $rows end 0]
    set met [expr {[lindex $rows 0 $column] >= 0.0}]
    if {$met == $rising} {
        return [format "under %.3f" $least]
    }
    return [format "over %.3f" $most]
}

# Out-of-reach line of a row, with its figures
# The target is the limit raised by the loss and the margin, so the text
# gives the loss's factor as the target over the limit and margin.
proc kerf::size::out_of_reach {row corner target limit figure scale fraction why} {
    variable margins
    set unit [expr {$row eq "f0_max" ? 1e9 : 1.0}]
    set factor [expr {$target / $unit / ($limit * (1.0 + [dict get $margins $row]))}]
    set name [expr {$row eq "f0_max" ? "%.3f GHz" : "%.4g"}]
    return [format "out of reach: %s at %s needs $name on the schematic (the limit %g times %.3f for the extraction loss at %s, with a %g%% margin); the best point, scale %.3f um and fraction %.3f, gives $name, %.1f%% short, and the refinement stopped on: %s" \
        $row $corner [expr {$target / $unit}] $limit $factor $corner [expr {[dict get $margins $row] * 100}] \
        $scale $fraction [expr {$figure / $unit}] [expr {(1.0 - $figure / $target) * 100}] $why]
}

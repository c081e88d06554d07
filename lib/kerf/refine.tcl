# Refinement against simulated binding points
package require Tcl 8.6
package require kerf::size 1.0
package provide kerf::refine 1.0

# Refinement
# Each round steps each scalar once, fraction first. A scalar takes at most
# three steps from the equations' slope or a secant; a secant is taken only
# between two measured points on either side of the aim, so it never
# extrapolates past them. Once a step is clamped to the band around the value
# it steps from, or leaves more than half its gap to the aim, the scalar
# follows the equations corrected by the measured points, and when both
# scalars do, they move together, one point a round. f0_max met with more
# than its band waits while another lever row is missed. The chosen point
# is then checked at every corner, and a tune row missed at a corner that
# the binding points lack adds that corner.
# A resistor variant refines its resistor against Vpp and aims 60% over the
# floor's target, because OUT collapses long before the ring's Vpp reaches
# the floor: at scale 2.5 um and fraction 0.1 the ring swung 0.97 V at ss
# but OUT only 0.37 V (perf/resistor_aim.tcl).
namespace eval kerf::size {
    variable aims {tuning_ratio {0.004 0.0 0.012} f0_max {0.02 0.0 0.05} vpp_floor {0.60 0.50 0.70}}
    variable budget 40

    # Rounds over the scalars, and checks at every corner, at most
    variable rounds 12
    variable checks 3

    # A step that leaves more than this share of its gap is far off
    variable far 0.5

    # Least move of a step that must improve its row, as a share of the value
    variable stall 0.1

    # Ranges that the corrected equations search for a row's ceiling
    variable ranges {scale {0.5 30.0} fraction {0.01 1.5}}
}

# Next value of a scalar, or {} when no step is left
proc kerf::size::next_value {measured aim slope origin {whose "the equations'"}} {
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
        set error [format "equation error: the step asks for %.3g, under %.0f%% of $whose %.3g" $value [expr {(1.0 - $band) * 100}] $origin]
        set value $least
    } elseif {$value > $most} {
        set error [format "equation error: the step asks for %.3g, over %.0f%% of $whose %.3g" $value [expr {(1.0 + $band) * 100}] $origin]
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
# evaluate is called with scale, fraction, a label and the targets, and
# returns the figures by corner and end and the number of transients. say is
# called with progress. check, when given, is called with scale, fraction, a
# label and the figures already measured, and returns the figures at every
# corner and end (figures), the rows of the other benches (rows: row to a
# list of {corner slack figure}), its transients and its bench runs. every
# holds the targets at every corner, from which a missed corner is added.
proc kerf::size::refine {topology chars targets scale fraction evaluate say {check {}} {every {}}} {
    variable rounds
    variable checks
    set state [dict create points {} transients 0 runs 0 errors {} reach {} \
        targets $targets origin [dict create scale $scale fraction $fraction] \
        steps {scale 0 fraction 0} labels {scale 0 fraction 0 joint 0} corrected {scale 0 fraction 0} \
        stopped {} checks 0]

    # Equation point
    lassign [{*}$evaluate $scale $fraction equations $targets] figures count
    dict incr state transients $count
    dict set state per_point $count
    dict set state reserve [expr {$check eq {} ? 0 : [check_cost $targets $every]}]
    set slacks [slacks $figures $targets]
    dict lappend state points [dict create scale $scale fraction $fraction figures $figures \
        slacks $slacks step equations eligible 1]
    {*}$say [describe equations $scale $fraction $slacks [dict get $state transients]]

    set scalars {}
    if {[dict exists $targets tuning_ratio]} {
        lappend scalars fraction tuning_ratio
    } elseif {[dict exists $topology feedback]} {
        lappend scalars fraction vpp_floor
    }
    lappend scalars scale f0_max

    while 1 {
        # Rounds over the scalars until every lever row is accepted
        for {set round 1} {$round <= $rounds} {incr round} {
            set moved 0
            if {[llength $scalars] == 4 && [dict get $state corrected scale] && [dict get $state corrected fraction]} {
                set moved [joint state $topology $chars $scalars $evaluate $say]
            } else {
                foreach {which row} $scalars {
                    if {[dict get $state stopped] ne {}} break
                    incr moved [pass state $topology $chars $which $row $evaluate $say 1]
                }
            }
            if {!$moved || [dict get $state stopped] ne {} || [levers_met $state $scalars]} break
        }

        # Check the chosen point at every corner
        if {$check eq {}} break
        set index [choose_among [dict get $state points] eligible]
        set point [lindex [dict get $state points] $index]
        if {[dict exists $point check] || [dict get $state checks] >= $checks} break
        dict incr state checks
        set label check-[dict get $state checks]
        set result [{*}$check [dict get $point scale] [dict get $point fraction] $label [dict get $point figures]]
        dict incr state transients [dict get $result transients]
        dict incr state runs [dict get $result runs]
        set merged [merge_figures [dict get $point figures] [dict get $result figures]]
        dict set point figures $merged
        dict set point check [dict get $result rows]
        dict set state points [linsert [lreplace [dict get $state points] $index $index] end $point]
        set added [uncovered $merged [dict get $state targets] $every]
        {*}$say [check_line $label $point $every $added [dict get $state transients] [dict get $state runs]]
        if {![llength $added]} break
        foreach {row corner} $added {
            dict set state targets $row $corner [dict get $every $row $corner]
        }
        retarget state
        dict set state reserve [check_cost [dict get $state targets] $every]
        if {[dict get $state checks] >= $checks} break
    }

    # Point to write and its misses
    set points [dict get $state points]
    set key [expr {$check eq {} ? "eligible" : "check"}]
    set chosen [choose_among $points $key $every]
    if {$chosen eq {}} {
        set chosen [choose_among $points eligible]
    }
    set misses {}
    if {$chosen ne {}} {
        set misses [misses [lindex $points $chosen] [dict get $state targets] $every]
    }
    return [dict create points $points transients [dict get $state transients] runs [dict get $state runs] \
        errors [dict get $state errors] reach [dict get $state reach] chosen $chosen \
        targets [dict get $state targets] misses $misses \
        window [window [lmap point $points {dict replace $point slacks [slacks [dict get $point figures] $targets]}] $targets]]
}

# Steps of one scalar against its row, at most limit, within the budget;
# the count taken
# A scalar takes at most steps steps from the equations' slope or a secant.
# A clamped step, or one that leaves more than far of its gap to the aim,
# turns the scalar to the corrected equations, which it follows while
# transients remain; a secant between measured points that bracket the aim
# is still taken over them.
proc kerf::size::pass {state_name topology chars which row evaluate say limit} {
    upvar 1 $state_name state
    variable steps
    variable aims
    variable far
    set other [expr {$which eq "scale" ? "fraction" : "scale"}]
    lassign [dict get $aims $row] aim
    set taken 0
    while {$taken < $limit} {
        set last [lindex [dict get $state points] end]
        set slack [lindex [dict get $last slacks $row] 0]
        if {[accepted $row $slack] || [waits $state $row $slack]} break
        if {[over_budget state $say]} break
        set x [dict get $last $which]
        set measured [measured $state $which $other $row]
        set whose [expr {$x == [dict get $state origin $which] ? "the equations'" : "the last point's"}]
        set plain [dict get $state steps $which]
        set bracketed [brackets $measured $aim]
        if {$bracketed && $plain >= $steps} {
            {*}$say "no $which step: $steps steps taken, and the measured points that bracket the aim give no point in its band"
            break
        }
        set plain_step [expr {$bracketed || (![dict get $state corrected $which] && $plain < $steps)}]
        if {$plain_step} {
            dict set state steps $which [incr plain]
        }
        lassign [propose state $topology $chars $which $row [dict get $last $other] $plain_step $whose $say] value how error
        if {$how eq "out of reach"} break
        if {$value eq {}} {
            {*}$say "no $which step: $how"
            if {[string match "equation error*" $how]} {
                dict lappend state errors "$which: $how"
            }
            break
        }
        if {$error ne {}} {
            dict lappend state errors "$which: $error"
            {*}$say $error
        }
        set scale [dict get $last scale]
        set fraction [dict get $last fraction]
        set $which $value
        set number [expr {[dict get $state labels $which] + 1}]
        dict set state labels $which $number
        lassign [{*}$evaluate $scale $fraction "$which-$number" [dict get $state targets]] figures count
        dict incr state transients $count
        set slacks [slacks $figures [dict get $state targets]]
        dict lappend state points [dict create scale $scale fraction $fraction figures $figures \
            slacks $slacks step "$which $number ($how)" eligible 1]
        {*}$say [describe "$which step $number ($how)" $scale $fraction $slacks [dict get $state transients]]
        incr taken
        set after [lindex [dict get $slacks $row] 0]
        if {$error ne {} || abs($after - $aim) > $far * abs($slack - $aim)} {
            dict set state corrected $which 1
        }
    }
    return $taken
}

# Points that are measured at every corner of the targets
proc kerf::size::eligible {points} {
    set kept {}
    foreach point $points {
        if {[dict get $point eligible]} {
            lappend kept $point
        }
    }
    return $kept
}

# One step of both scalars from the corrected equations; 1 when a point was taken
# Once both scalars follow the corrected equations, each round moves them
# together, so one point a round is simulated. The fraction steps at the last
# scale and the scale at the new fraction, each within the band around its
# last value; a secant between bracketing points is still taken over them.
proc kerf::size::joint {state_name topology chars scalars evaluate say} {
    upvar 1 $state_name state
    variable aims
    set last [lindex [dict get $state points] end]
    if {[over_budget state $say]} {
        return 0
    }
    set proposal [dict create scale [dict get $last scale] fraction [dict get $last fraction]]
    set hows {}
    foreach {which row} $scalars {
        set slack [lindex [dict get $last slacks $row] 0]
        if {[accepted $row $slack] || [waits $state $row $slack]} continue
        lassign [dict get $aims $row] aim
        set other [expr {$which eq "scale" ? "fraction" : "scale"}]
        set measured [measured $state $which $other $row]
        lassign [propose state $topology $chars $which $row [dict get $proposal $other] \
            [brackets $measured $aim] "the last point's" $say] value how error
        if {$how eq "out of reach"} continue
        if {$value eq {}} {
            {*}$say "no $which step: $how"
            continue
        }
        if {$error ne {}} {
            dict lappend state errors "$which: $error"
            {*}$say $error
        }
        dict set proposal $which $value
        lappend hows "$which $how"
    }
    if {![llength $hows]} {
        return 0
    }
    foreach point [dict get $state points] {
        if {abs([dict get $point scale] - [dict get $proposal scale]) < 1e-6 * [dict get $proposal scale]
            && abs([dict get $point fraction] - [dict get $proposal fraction]) < 1e-6 * max(1e-3, [dict get $proposal fraction])} {
            {*}$say "no joint step: it lands on a measured point"
            return 0
        }
    }
    set number [expr {[dict get $state labels joint] + 1}]
    dict set state labels joint $number
    set scale [dict get $proposal scale]
    set fraction [dict get $proposal fraction]
    lassign [{*}$evaluate $scale $fraction "joint-$number" [dict get $state targets]] figures count
    dict incr state transients $count
    set slacks [slacks $figures [dict get $state targets]]
    set label "joint step $number ([join $hows {, }])"
    dict lappend state points [dict create scale $scale fraction $fraction figures $figures \
        slacks $slacks step $label eligible 1]
    {*}$say [describe $label $scale $fraction $slacks [dict get $state transients]]
    return 1
}

# Whether another point, with the check it may need, would pass the budget
# The refinement stops there, and says so once.
proc kerf::size::over_budget {state_name say} {
    upvar 1 $state_name state
    variable budget
    if {[dict get $state transients] + [dict get $state per_point] + [dict get $state reserve] <= $budget} {
        return 0
    }
    set spare [expr {[dict get $state reserve] ? " and the check at every corner" : ""}]
    {*}$say "stopping: another step$spare would pass the budget of $budget transients"
    dict set state stopped budget
    return 1
}

# Next value of one scalar from the last point, as {value how error}
# A plain step follows the equations' slope, or the secant between
# bracketing points; any other follows the corrected equations, with the
# other scalar at level. A row that looks out of reach is recorded and said,
# and gives how "out of reach" with no value.
proc kerf::size::propose {state_name topology chars which row level plain whose say} {
    upvar 1 $state_name state
    variable aims
    lassign [dict get $aims $row] aim
    set last [lindex [dict get $state points] end]
    set other [expr {$which eq "scale" ? "fraction" : "scale"}]
    set x [dict get $last $which]
    set measured [measured $state $which $other $row]
    if {$plain} {
        set slope [equation_slope $topology $chars [dict get $state targets] $row \
            [dict get $last scale] [dict get $last fraction] $which]
        return [next_value $measured $aim $slope $x $whose]
    }
    set function [list kerf::size::corrected_slack $topology $chars [dict get $state targets] $row \
        [anchors $state $topology $chars $which $other] $which $level]
    set why [reach $function $which $row $measured $x $aim]
    if {$why ne {}} {
        dict lappend state reach [list $row [lindex [dict get $last slacks $row] 1] $why]
        {*}$say "$row looks out of reach: $why"
        return [list {} "out of reach" {}]
    }
    lassign [corrected_value $function $aim $x $whose] value how error
    foreach point $measured {
        if {$value ne {} && abs([lindex $point 0] - $value) < 1e-6 * max(1.0, abs($value))} {
            return [list {} [expr {$error ne {} ? $error : "the corrected step lands on a measured point"}] {}]
        }
    }
    return [list $value $how $error]
}

# Measured {value slack} of a scalar at the other scalar's last value, last point last
proc kerf::size::measured {state which other row} {
    set points [dict get $state points]
    set last [lindex $points end]
    set measured {}
    foreach point $points {
        if {![dict get $point eligible] || [dict get $point $other] != [dict get $last $other]} continue
        lappend measured [list [dict get $point $which] [lindex [dict get $point slacks $row] 0]]
    }
    return $measured
}

# Whether measured points lie on both sides of the aim
proc kerf::size::brackets {measured aim} {
    set below 0
    set above 0
    foreach point $measured {
        if {[lindex $point 1] < $aim} {
            set below 1
        } else {
            set above 1
        }
    }
    return [expr {$below && $above}]
}

# Whether f0_max, met with more than its band, waits for a missed row
# Trimming the scale for economy is left until every lever row is met,
# because a narrower ring can only cost the others. A fraction trimmed for
# a tuning ratio over its band gains f0, so the fraction never waits.
proc kerf::size::waits {state row slack} {
    variable aims
    lassign [dict get $aims $row] aim least most
    if {$row ne "f0_max" || $slack <= $most} {
        return 0
    }
    set last [lindex [dict get $state points] end]
    dict for {other entry} [dict get $last slacks] {
        if {$other ne $row && [dict exists $aims $other] && [lindex $entry 0] < 0.0} {
            return 1
        }
    }
    return 0
}

# Whether every lever row is accepted at the last point
proc kerf::size::levers_met {state scalars} {
    set last [lindex [dict get $state points] end]
    foreach {which row} $scalars {
        if {![accepted $row [lindex [dict get $last slacks $row] 0]]} {
            return 0
        }
    }
    return 1
}

# Correction
# The corrected equations multiply each predicted figure, at each corner and
# end, by the measured over predicted figure of the points measured along
# the scalar, taken linearly between them and held past the outermost ones.

# Measured over predicted figures of one point, by corner, end and figure
# A figure that either side gives as 0 or less keeps a factor of 1.
proc kerf::size::factors {topology chars point} {
    lassign [predict $topology $chars [dict get $point scale] [dict get $point fraction]] widths predicted
    set result {}
    dict for {corner ends} [dict get $point figures] {
        dict for {end values} $ends {
            dict for {name value} $values {
                if {![dict exists $predicted $corner $end $name]} continue
                set model [dict get $predicted $corner $end $name]
                set factor 1.0
                if {$model > 0 && $value > 0} {
                    set factor [expr {$value / $model}]
                }
                dict set result $corner $end $name $factor
            }
        }
    }
    return $result
}

# Points along a scalar as {value factors}, in rising value
# A point where the equations stop the ring gives no factors and is left out.
proc kerf::size::anchors {state topology chars which other} {
    set points [dict get $state points]
    set level [dict get [lindex $points end] $other]
    set anchors {}
    foreach point $points {
        if {![dict get $point eligible] || [dict get $point $other] != $level} continue
        if {[catch {factors $topology $chars $point} factors]} continue
        lappend anchors [list [dict get $point $which] $factors]
    }
    return [lsort -real -index 0 $anchors]
}

# Factors at one value of the scalar, between the anchors around it
proc kerf::size::factors_at {anchors value} {
    if {![llength $anchors]} {
        return {}
    }
    if {$value <= [lindex $anchors 0 0]} {
        return [lindex $anchors 0 1]
    }
    if {$value >= [lindex $anchors end 0]} {
        return [lindex $anchors end 1]
    }
    for {set index 1} {$index < [llength $anchors]} {incr index} {
        lassign [lindex $anchors $index] x1 f1
        if {$value > $x1} continue
        lassign [lindex $anchors [expr {$index - 1}]] x0 f0
        set weight [expr {($value - $x0) / ($x1 - $x0)}]
        set result {}
        dict for {corner ends} $f1 {
            dict for {end names} $ends {
                dict for {name high} $names {
                    set low [expr {[dict exists $f0 $corner $end $name] ? [dict get $f0 $corner $end $name] : $high}]
                    dict set result $corner $end $name [expr {$low + $weight * ($high - $low)}]
                }
            }
        }
        return $result
    }
}

# Worst slack of a row from the corrected equations at one value of a scalar
# A point where the equations stop the ring, or whose widths run off, counts
# as a full miss.
proc kerf::size::corrected_slack {topology chars targets row anchors which level value} {
    if {$which eq "scale"} {
        set scale $value
        set fraction $level
    } else {
        set scale $level
        set fraction $value
    }
    if {[catch {predict $topology $chars $scale $fraction} result options]} {
        if {[string match "equations: the ring stops*" $result]
            || [lindex [dict get $options -errorcode] 0] eq "ARITH"} {
            return -1.0
        }
        return -options $options $result
    }
    set figures [lindex $result 1]
    set factors [factors_at $anchors $value]
    dict for {corner ends} $figures {
        dict for {end names} $ends {
            dict for {name figure} $names {
                if {[dict exists $factors $corner $end $name]} {
                    dict set figures $corner $end $name [expr {$figure * [dict get $factors $corner $end $name]}]
                }
            }
        }
    }
    return [lindex [dict get [slacks $figures $targets] $row] 0]
}

# Next value from the corrected equations, within the band around the last one
# The band is sampled and the crossing of the aim nearest the last value is
# bisected; with no crossing, the sample nearest the aim is taken and the
# clamp is reported as an equation error.
proc kerf::size::corrected_value {function aim last whose} {
    variable band
    set least [expr {$last * (1.0 - $band)}]
    set most [expr {$last * (1.0 + $band)}]
    set count 24
    set samples {}
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$least + ($most - $least) * $index / double($count)}]
        lappend samples [list $x [expr {[{*}$function $x] - $aim}]]
    }

    # Crossing nearest the last value
    set crossing {}
    for {set index 1} {$index <= $count} {incr index} {
        lassign [lindex $samples [expr {$index - 1}]] x0 g0
        lassign [lindex $samples $index] x1 g1
        if {($g0 < 0.0) == ($g1 < 0.0)} continue
        set distance [expr {min(abs($x0 - $last), abs($x1 - $last))}]
        if {$crossing eq {} || $distance < [lindex $crossing 0]} {
            set crossing [list $distance $x0 $g0 $x1]
        }
    }
    if {$crossing ne {}} {
        lassign $crossing distance low g_low high
        for {set pass 0} {$pass < 30} {incr pass} {
            set middle [expr {($low + $high) / 2.0}]
            set g [expr {[{*}$function $middle] - $aim}]
            if {($g < 0.0) == ($g_low < 0.0)} {
                set low $middle
                set g_low $g
            } else {
                set high $middle
            }
        }
        return [list [expr {($low + $high) / 2.0}] corrected {}]
    }

    # No crossing in the band: the sample nearest the aim
    set best [lindex $samples 0]
    foreach sample $samples {
        if {abs([lindex $sample 1]) < abs([lindex $best 1])} {
            set best $sample
        }
    }
    set value [lindex $best 0]
    if {abs($value - $last) < 1e-9 * max(1.0, abs($last))} {
        return [list {} "the corrected equations find no better point within [format %.0f [expr {$band * 100}]]% of $whose [format %.3g $last]"]
    }
    set side [expr {$value < $last ? "under [format %.0f [expr {(1.0 - $band) * 100}]]%" : "over [format %.0f [expr {(1.0 + $band) * 100}]]%"}]
    return [list $value corrected [format "equation error: the corrected equations ask for a step %s of %s %.3g" $side $whose $last]]
}

# Why a row looks out of reach along a scalar, or {}
# It does when the corrected equations stay under the row's target over the
# whole range of the scalar, or when the last measured step of at least
# stall moved the row less than 0.1% towards its aim.
proc kerf::size::reach {function which row measured last aim} {
    variable ranges
    variable stall
    lassign [dict get $ranges $which] low high
    set unit [expr {$which eq "scale" ? " um" : ""}]
    set other [expr {$which eq "scale" ? "fraction" : "scale"}]
    set held [format "%s %.3f%s" $other [lindex $function end] [expr {$which eq "scale" ? "" : " um"}]]

    # Ceiling of the corrected equations
    set best {}
    set count 40
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$low * pow($high / $low, $index / double($count))}]
        set g [{*}$function $x]
        if {$best eq {} || $g > [lindex $best 1]} {
            set best [list $x $g]
        }
    }
    set shown [join [lmap point [lsort -real -index 0 $measured] {
        format "%+.1f%% at %s %.3f%s" [expr {[lindex $point 1] * 100}] $which [lindex $point 0] $unit
    }] {, }]
    if {[lindex $best 1] < 0.0} {
        return [format "the equations corrected by the measured points (%s) reach at most %+.1f%% of the target, at %s %.3f%s, for any %s from %g to %g%s at %s" \
            $shown [expr {[lindex $best 1] * 100}] $which [lindex $best 0] $unit $which $low $high $unit $held]
    }

    # Stalled last step
    if {[llength $measured] >= 2} {
        lassign [lindex $measured end-1] x0 g0
        lassign [lindex $measured end] x1 g1
        if {abs($x1 - $x0) >= $stall * $x0 && $g1 < $aim && $g1 - $g0 < 0.001} {
            return [format "a step of %s from %.3f to %.3f%s moved its slack from %+.1f%% to %+.1f%% (measured: %s)" \
                $which $x0 $x1 $unit [expr {$g0 * 100}] [expr {$g1 * 100}] $shown]
        }
    }
    return {}
}

# Checks at every corner

# Transients that a check adds to a point measured at the targets' points
proc kerf::size::check_cost {targets every} {
    set cost 0
    set have [needed $targets]
    dict for {corner ends} [needed $every] {
        foreach end {low high} {
            if {![dict exists $have $corner] || $end ni [dict get $have $corner]} {
                incr cost
            }
        }
    }
    return $cost
}

# Figures of two runs of one point, by corner and end, the second's added
proc kerf::size::merge_figures {first second} {
    dict for {corner ends} $second {
        dict for {end values} $ends {
            dict set first $corner $end $values
        }
    }
    return $first
}

# Slack of every row at every corner of some targets, as {row corner slack}
proc kerf::size::corner_slacks {figures targets} {
    set result {}
    dict for {row by_corner} $targets {
        dict for {corner target} $by_corner {
            lappend result [list $row $corner [expr {[row_figure $figures $row $corner] / $target - 1.0}]]
        }
    }
    return $result
}

# Rows and corners, row corner pairs, missed at a corner that the targets lack
proc kerf::size::uncovered {figures targets every} {
    set added {}
    foreach entry [corner_slacks $figures $every] {
        lassign $entry row corner slack
        if {![dict exists $targets $row $corner] && $slack < 0.0} {
            lappend added $row $corner
        }
    }
    return $added
}

# Slacks of every point again after the targets gained corners
# A point that was not measured at a new corner is no longer eligible.
proc kerf::size::retarget {state_name} {
    upvar 1 $state_name state
    set targets [dict get $state targets]
    set points {}
    foreach point [dict get $state points] {
        if {[catch {slacks [dict get $point figures] $targets} slacks]} {
            dict set point eligible 0
        } else {
            dict set point slacks $slacks
        }
        lappend points $point
    }
    dict set state points $points
    set count 0
    dict for {corner ends} [needed $targets] {
        incr count [llength $ends]
    }
    dict set state per_point $count
}

# Index of the point to write among the points that have a key set true
# With key check, only checked points count, judged on every row they ran.
proc kerf::size::choose_among {points key {every {}}} {
    set subset {}
    set indexes {}
    set index 0
    foreach point $points {
        if {($key eq "check" && [dict exists $point check]) || ($key eq "eligible" && [dict get $point eligible])} {
            if {$key eq "check"} {
                dict set point slacks [check_slacks $point $every]
            }
            lappend subset $point
            lappend indexes $index
        }
        incr index
    }
    if {![llength $subset]} {
        return {}
    }
    return [lindex $indexes [choose $subset]]
}

# Slacks of a checked point: the worst of each row at every corner
proc kerf::size::check_slacks {point every} {
    set slacks [slacks [dict get $point figures] $every]
    dict for {row entries} [dict get $point check] {
        foreach entry $entries {
            lassign $entry corner slack
            if {![dict exists $slacks $row] || $slack < [lindex [dict get $slacks $row] 0]} {
                dict set slacks $row [list $slack $corner]
            }
        }
    }
    return $slacks
}

# Misses of a point: {row corner slack} of every row under its target or limit
# The tune rows are judged at every corner of every, or of targets for a
# point that was not checked; a bench row at each corner that the check ran.
proc kerf::size::misses {point targets every} {
    set misses {}
    set judged [expr {[dict exists $point check] && [dict size $every] ? $every : $targets}]
    foreach entry [corner_slacks [dict get $point figures] $judged] {
        if {[lindex $entry 2] < 0.0} {
            lappend misses $entry
        }
    }
    if {[dict exists $point check]} {
        dict for {row entries} [dict get $point check] {
            foreach entry $entries {
                lassign $entry corner slack
                if {$slack < 0.0} {
                    lappend misses [list $row $corner $slack {*}[judged_against $entry]]
                }
            }
        }
    }
    return $misses
}

# Figure, limit and unit of a bench row's entry in a check, or none where
# the entry carries no limit
proc kerf::size::judged_against {entry} {
    if {[llength $entry] < 5} {
        return {}
    }
    return [lrange $entry 2 4]
}

# Figure against its limit, as a check prints a bench row
proc kerf::size::against_text {figure limit unit} {
    set shown [expr {$figure == Inf ? "not found" : [string trim "[format %.4g $figure] $unit"]}]
    return "($shown against [string trim "[format %.4g $limit] $unit"])"
}

# Progress line of a check, with the worst of each row at every corner
# A bench row gives its figure and the limit it was judged against there.
proc kerf::size::check_line {label point every added transients runs} {
    set parts {}
    dict for {row entry} [check_slacks $point $every] {
        lassign $entry slack corner
        set part [format "%s %+.1f%% at %s" $row [expr {$slack * 100}] $corner]
        if {[dict exists $point check $row]} {
            set against [judged_against [lsearch -exact -index 0 -inline [dict get $point check $row] $corner]]
            if {[llength $against]} {
                append part " [against_text {*}$against]"
            }
        }
        lappend parts $part
    }
    set text [format "%s at every corner: scale %.3f um, fraction %.3f; %s; %d transients and %d bench runs so far" \
        $label [dict get $point scale] [dict get $point fraction] [join $parts {, }] $transients $runs]
    if {[llength $added]} {
        set pairs {}
        foreach {row corner} $added {
            lappend pairs "$row at $corner"
        }
        append text "; adding [join $pairs {, }] to the binding points"
    }
    return $text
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
    set lower [edge $rows 1 1]
    set upper [edge $rows 2 0]
    return [dict create scale $scale lower $lower upper $upper empty [empty $lower $upper] \
        fractions [lmap row $rows {lindex $row 0}]]
}

# Whether a window's edges leave no fraction between them
# The least that the lower edge can be must lie under the most that the
# upper edge can be; an open edge counts as the bound it names.
proc kerf::size::empty {lower upper} {
    set least [expr {[string match "under *" $lower] ? -Inf : [lindex $lower end]}]
    set most [expr {[string match "over *" $upper] ? Inf : [lindex $upper end]}]
    return [expr {$most <= $least}]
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

# Summary line of the misses, the worst corner of each row
# A figure that a bench did not find has a slack of -Inf. A miss of a bench
# row gives its figure and the limit it was judged against.
proc kerf::size::miss_line {variant misses} {
    set worst {}
    foreach miss $misses {
        lassign $miss row corner slack
        if {![dict exists $worst $row] || $slack < [lindex [dict get $worst $row] 1]} {
            dict set worst $row [lrange $miss 1 end]
        }
    }
    set parts {}
    dict for {row entry} $worst {
        lassign $entry corner slack figure limit unit
        if {$slack == -Inf} {
            set part "$row at $corner by all of it (not found)"
        } else {
            set part [format "%s at %s by %.1f%%" $row $corner [expr {-$slack * 100}]]
            if {$limit ne {}} {
                append part " [against_text $figure $limit $unit]"
            }
        }
        lappend parts $part
    }
    return "$variant misses [join $parts {, }]"
}

# Warning for a design far from the scale that the loss was measured at, or {}
# The loss holds between half and twice that scale.
proc kerf::size::scale_note {measured scale} {
    if {$scale >= $measured / 2.0 && $scale <= $measured * 2.0} {
        return {}
    }
    return [format "the extraction loss was measured at scale %g um, and this design at %.3f um lies outside half to twice that, so its extracted figures may move by more than the loss says" \
        $measured $scale]
}

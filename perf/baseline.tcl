# Nelder-Mead sizing baseline
package require Tcl 8.6

namespace eval baseline {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable variant inverter_pmos

    # Neutral start and the simplex step, as a share of each scalar
    variable start {3.0 0.5}
    variable step 0.3

    # Points under these are refused without a simulation
    variable least_scale 0.5
    variable least_fraction 0.02
    variable refused_penalty 1e3

    variable number_pattern {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # Setup of the runs and the evaluations so far
    variable context {}
    variable evaluations {}
    variable transients 0
    variable refused 0
    variable cap 80
}

# Share the helpers of the perf scripts, which name paths from the global root
set ::root $baseline::root
lappend auto_path [file join $::root lib]
package require kerf::characterise
package require kerf::size
package require math::optimize
set ::script_name baseline
set ::usage "usage: tclsh perf/baseline.tcl ?--variant inverter_pmos? ?--jobs 2? ?--cap 80?"
source [file join $::root perf common.tcl]

# Accepted slack band of a row, with an empty upper edge for none
# The Vpp aim of kerf size serves the resistor variants alone, which the
# baseline does not run, so Vpp only has to meet its floor here.
proc baseline::band {row} {
    if {$row ne "vpp_floor" && [dict exists $kerf::size::aims $row]} {
        lassign [dict get $kerf::size::aims $row] aim least most
        return [list $least $most]
    }
    return [list 0.0 {}]
}

# Slack of one row, which must be there and be a finite number
proc baseline::slack {slacks row} {
    variable number_pattern
    if {![dict exists $slacks $row]} {
        error "no slack for row $row"
    }
    set slack [lindex [dict get $slacks $row] 0]
    if {![regexp $number_pattern $slack]} {
        error "row $row: slack '$slack' is not a number"
    }
    return $slack
}

# Sum over the rows of the squared distance outside each band
proc baseline::penalty {slacks rows} {
    set sum 0.0
    foreach row $rows {
        set slack [slack $slacks $row]
        lassign [band $row] least most
        if {$slack < $least} {
            set sum [expr {$sum + ($least - $slack) ** 2}]
        } elseif {$most ne {} && $slack > $most} {
            set sum [expr {$sum + ($slack - $most) ** 2}]
        }
    }
    return $sum
}

# Reason a point is refused, or empty
proc baseline::refusal {scale fraction} {
    variable least_scale
    variable least_fraction
    if {$scale < $least_scale} {
        return [format "scale under %g um" $least_scale]
    }
    if {$fraction ne {} && $fraction < $least_fraction} {
        return [format "fraction under %g" $least_fraction]
    }
    return {}
}

# Least slack over the rows, as slack, row and corner
proc baseline::worst {slacks} {
    set result {}
    dict for {row entry} $slacks {
        lassign $entry value corner
        if {$result eq {} || $value < [lindex $result 0]} {
            set result [list $value $row $corner]
        }
    }
    if {$result eq {}} {
        error "no slacks"
    }
    return $result
}

# Evaluation of least penalty, the earliest of equals
proc baseline::best {evaluations} {
    if {![llength $evaluations]} {
        error "no evaluations"
    }
    set chosen [lindex $evaluations 0]
    foreach evaluation [lrange $evaluations 1 end] {
        if {[dict get $evaluation penalty] < [dict get $chosen penalty]} {
            set chosen $evaluation
        }
    }
    return $chosen
}

# Transients, chosen point and worst slack from the output of kerf size
proc baseline::kerf_result {text} {
    variable number_pattern
    set totals {}
    set chosen {}
    foreach line [split $text \n] {
        if {[regexp {^kerf size: (\d+) transients$} $line -> count]} {
            lappend totals $count
        } elseif {[string match "kerf size: chosen: *" $line]} {
            lappend chosen $line
        }
    }
    if {[llength $totals] != 1} {
        error "kerf size printed [llength $totals] transient count lines, not one"
    }
    if {[llength $chosen] != 1} {
        error "kerf size printed [llength $chosen] chosen lines, not one"
    }
    set line [lindex $chosen 0]
    if {![regexp {^kerf size: chosen: scale (\S+) um, fraction (\S+); (.+); (\d+) transients so far$} \
            $line -> scale fraction parts so_far]} {
        error "unparsed chosen line '$line'"
    }
    foreach value [list $scale $fraction] {
        if {![regexp $number_pattern $value]} {
            error "chosen line '$line' holds '$value', not a number"
        }
    }
    set slacks {}
    foreach part [split [string map {", " \x1f} $parts] \x1f] {
        if {![regexp {^(\w+) ([-+]\d+\.\d+)% at (\w+)$} $part -> row percent corner]} {
            error "unparsed slack '$part' in chosen line '$line'"
        }
        dict set slacks $row [list [expr {$percent / 100.0}] $corner]
    }
    set total [lindex $totals 0]
    if {$so_far != $total} {
        error "chosen line gives $so_far transients, the count line $total"
    }
    return [dict create transients $total scale $scale fraction $fraction \
        slacks $slacks worst [worst $slacks]]
}

# Penalty of one point for the optimiser
# The run stops by raising BASELINE MET or BASELINE CAP, because nelderMead
# has no way to end from inside its objective. A variant without feedback
# has the scale alone, and its fraction stays 0.
proc baseline::objective {scale {fraction {}}} {
    variable context
    variable evaluations
    variable transients
    variable refused
    variable cap
    variable refused_penalty

    set reason [refusal $scale $fraction]
    if {$reason ne {}} {
        incr refused
        say [format "refused: scale %.3f um, fraction %.3f (%s); no simulation" $scale $fraction $reason]
        return $refused_penalty
    }

    # Size and simulate the binding points
    if {$fraction eq {}} {
        set fraction 0.0
    }
    set number [expr {[llength $evaluations] + 1}]
    dict with context {
        set widths [lindex [kerf::size::predict $topology $chars $scale $fraction] 0]
        set sizes [kerf::size::assemble $topology $variant $widths]
        lassign [kerf::size::simulate $topology $sizes $corners $targets \
            [file join $folder [format evaluation-%02d $number]] $pdk_root $pdk $jobs] figures count
        set slacks [kerf::size::slacks $figures $targets]
        set penalty [penalty $slacks $rows]
    }
    incr transients $count
    lappend evaluations [dict create number $number scale $scale fraction $fraction \
        slacks $slacks penalty $penalty transients $transients]
    say [format "%s; penalty %.4g" [kerf::size::describe "evaluation $number" $scale $fraction $slacks $transients] $penalty]

    if {$penalty == 0.0} {
        return -code error -errorcode {BASELINE MET} "evaluation $number meets every band"
    }
    if {$number >= $cap} {
        return -code error -errorcode {BASELINE CAP} "cap of $cap evaluations reached"
    }
    return $penalty
}

# Read the arguments into a dict of options, or exit with the usage
proc baseline::options {arguments} {
    set options [dict create jobs 2 cap 80 variant inverter_pmos]
    if {[llength $arguments] % 2} {
        usage
    }
    foreach {key value} $arguments {
        if {![regexp {^--([a-z]+)$} $key -> name] || ![dict exists $options $name]} {
            usage
        }
        dict set options $name $value
    }
    set jobs [dict get $options jobs]
    if {$jobs ni {1 2}} {
        fail "--jobs $jobs: at most two ngspice runs at once"
    }
    set cap [dict get $options cap]
    if {![string is integer -strict $cap] || $cap < 1} {
        fail "--cap $cap is not a whole number of at least 1"
    }
    if {[catch {kerf::sizes::check_name [dict get $options variant] variant} message]} {
        fail $message
    }
    return $options
}

# Kit root and name from the environment, with the Makefile defaults
proc baseline::kit {} {
    variable root
    set makefile [slurp [file join $root Makefile]]
    foreach {name variable} {pdk_root PDK_ROOT pdk PDK} {
        if {[info exists ::env($variable)] && $::env($variable) ne {}} {
            set $name $::env($variable)
        } elseif {![regexp -line "^$variable \\?= (\\S+)\$" $makefile -> $name]} {
            error "$variable is unset and the Makefile gives no default"
        }
    }
    if {$pdk ni $kerf::sizes::kits} {
        error "unknown kit $pdk (known kits: [join $kerf::sizes::kits {, }])"
    }
    return [list $pdk_root $pdk]
}

# Targets, characterisation and run settings, as kerf size makes them
proc baseline::setup {jobs folder} {
    variable root
    variable variant
    set topology [kerf::sizes::topology [file join $root variants $variant.tcl]]
    set specification [kerf::size::specification $topology \
        [file join $root signoff uwb_ring.limits.toml] [file join $root designs extraction_loss.tcl]]
    dict with specification {}

    # Load the characterisation of every corner the points use
    set chars [kerf::characterise::figures $corners [dict keys [kerf::size::needed $targets]] \
        [file join $root build char]]

    lassign [kit] pdk_root pdk
    return [dict create topology $topology variant $variant corners $corners rows $rows \
        targets $targets chars $chars folder $folder pdk_root $pdk_root pdk $pdk jobs $jobs]
}

# Run kerf size on the same benches and read its count
proc baseline::run_kerf {jobs scratch} {
    variable root
    variable variant
    set command [list [info nameofexecutable] [file join $root bin kerf] size $variant \
        --out [file join $scratch kerf.sizes] --work [file join $scratch kerf] --jobs $jobs]
    say "running tclsh [join [lmap word [lrange $command 1 end] {relative $word}]]"
    set here [pwd]
    cd $root
    set pipe [open |[list {*}$command 2>@1] r]
    cd $here
    set text {}
    while {[gets $pipe line] >= 0} {
        append text $line\n
        say $line
    }
    if {[catch {close $pipe} message]} {
        error "kerf size failed: $message"
    }
    return [kerf_result $text]
}

# One row of the summary table
proc baseline::table_row {method transients scale fraction worst} {
    lassign $worst slack row corner
    return [format "%-12s %10d %10.3f %9.3f  %+.1f%% (%s at %s)" $method $transients $scale $fraction \
        [expr {$slack * 100}] $row $corner]
}

# Size by kerf size and by Nelder-Mead, then print both counts
proc baseline::main {arguments} {
    variable root
    variable start
    variable step
    variable context
    variable evaluations
    variable transients
    variable refused
    variable cap

    variable variant
    set options [options $arguments]
    set jobs [dict get $options jobs]
    set cap [dict get $options cap]
    set variant [dict get $options variant]
    set scratch [file join $root build baseline $variant]
    set folder [file join $scratch nelder_mead]

    # Stop on an error inside a callback, which would otherwise leave vwait waiting
    interp bgerror {} {apply {{message options} {
        puts stderr "baseline: [dict get $options -errorinfo]"
        exit 1
    }}}
    set begin [clock seconds]

    if {[catch {setup $jobs $folder} context]} {
        fail $context
    }
    file mkdir $scratch
    file delete -force $folder
    file mkdir $folder

    # Run kerf size
    if {[catch {run_kerf $jobs $scratch} kerf]} {
        fail $kerf
    }

    # Run Nelder-Mead from the neutral point, over the scale alone without feedback
    set origin $start
    if {![dict exists $context topology feedback]} {
        set origin [lrange $start 0 0]
    }
    set steps [lmap value $origin {expr {$step * $value}}]
    say [format "nelder-mead: start scale %.3f um, fraction %.3f, simplex step %.0f%%, cap %d evaluations, %d jobs" \
        [lindex $origin 0] [expr {[llength $origin] > 1 ? [lindex $origin 1] : 0.0}] [expr {$step * 100}] $cap $jobs]
    set evaluations {}
    set transients 0
    set refused 0
    if {[catch {math::optimize::nelderMead ::baseline::objective $origin \
            -scale $steps -maxiter [expr {20 * $cap}]} result options]} {
        switch -- [dict get $options -errorcode] {
            {BASELINE MET} {set stop "stopped at the first evaluation that meets every band"}
            {BASELINE CAP} {set stop "stopped at the cap of $cap evaluations"}
            default {fail "nelder-mead: $result"}
        }
    } else {
        set stop "nelderMead returned with status [dict get $result status]"
    }
    if {![llength $evaluations]} {
        fail "nelder-mead: no evaluation was simulated"
    }
    set final [best $evaluations]
    set notes [list [format "nelder-mead: %d evaluations, %d transients, %d refused; %s." \
        [llength $evaluations] $transients $refused $stop]]
    if {[dict get $final penalty] > 0.0} {
        lappend notes [format "nelder-mead: no evaluation met every band; the row gives evaluation %d, of least penalty %.4g." \
            [dict get $final number] [dict get $final penalty]]
    }

    # Print and write the summary
    set lines [list [format "%-12s %10s %10s %9s  %s" method transients "scale (um)" fraction "worst slack"]]
    lappend lines [table_row "kerf size" [dict get $kerf transients] [dict get $kerf scale] \
        [dict get $kerf fraction] [dict get $kerf worst]]
    lappend lines [table_row "nelder-mead" $transients [dict get $final scale] \
        [dict get $final fraction] [worst [dict get $final slacks]]]
    lappend lines {} {*}$notes "Wall time [elapsed $begin]."
    spill [file join $scratch summary.txt] [join $lines \n]\n
    puts ""
    puts [join $lines \n]
    puts ""
    say "baseline: summary in [relative [file join $scratch summary.txt]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    baseline::main $::argv
}

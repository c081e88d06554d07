# Trend checks of f0 and Vpp
package require Tcl 8.6
package require kerf::sizes 1.0
package require kerf::run 1.0
package require kerf::size 1.0
package provide kerf::trend 1.0

namespace eval kerf::trend {
    # Supply, load and transient of every trend run
    variable vdd 1.8
    variable load 100f
    variable step 2p

    # Run-to-run resolution of each measure
    # A change no larger than this counts as no trend. Set from
    # perf/trend_resolution.tcl: the largest change between a 2 ps and a
    # 1 ps step was 0.024% of f0 and 0.35 mV of Vpp, on inverter_pmos and
    # plain at tt, VCTRL 0, 0.3, 0.6 and 0.9 V, Vpp of ring and buf.
    variable resolution {f0 {relative 0.0005} vpp {absolute 0.0005}}

    # Models whose L a resistor sweep scales
    variable resistor_model sky130_fd_pr__res_high_po*

    variable sweeps {vctrl resistor}
    variable probes {ring buf}
}

# Deck of one trend run at tt
# A vctrl sweep runs one transient a value in one deck, the control
# voltage set by alterparam. A resistor sweep runs one deck a factor: the
# netlist is then the copy that scale wrote for that factor, and values
# holds that one factor. The measures are those of kerf::size::deck.
proc kerf::trend::deck {netlist cell sweep values probe pdk_root {step {}}} {
    variable vdd
    variable load
    variable sweeps
    variable probes
    if {$step eq {}} {
        set step $kerf::trend::step
    }
    if {$sweep ni $sweeps} {
        error "trend sweep '$sweep' is not one of [join $sweeps {, }]"
    }
    if {$probe ni $probes} {
        error "trend probe '$probe' is not one of [join $probes {, }]"
    }
    if {![llength $values]} {
        error "trend $sweep sweep has no values"
    }
    foreach value $values {
        if {![kerf::sizes::finite $value]} {
            error "trend $sweep value '$value' is not a number"
        }
    }
    if {$sweep eq "resistor" && [llength $values] != 1} {
        error "a resistor sweep runs one deck a factor, not [llength $values] factors"
    }
    kerf::sizes::check_name $cell "trend cell"

    # Circuit
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* kerf trend, $cell, $sweep sweep at tt" \
        ".lib $library tt" ".temp 27" ".option seed=1" \
        ".param vdd=$vdd" ".param vc=0" \
        ".include $netlist" \
        "Vdd vdd 0 {vdd}" "Vss vss 0 0" \
        "Ven en 0 pwl(0 0 100p 0 120p {vdd})" \
        "Vc vctrl 0 {vc}" \
        "Xdut vdd vss en vctrl out $cell" \
        "Cload out 0 $load" \
        ".control" \
        "set vmid = [expr {$vdd / 2.0}]"]

    # One transient a value
    foreach value $values {
        if {$sweep eq "vctrl"} {
            lappend lines "alterparam vc = $value"
        }
        lappend lines \
            "reset" \
            "tran $step 6n 0 $step" \
            "meas tran probe_top max v(xdut.$probe) from=4n to=6n" \
            "meas tran probe_bottom min v(xdut.$probe) from=4n to=6n" \
            "let vpp = probe_top - probe_bottom" \
            {*}[kerf::size::frequency_lines] \
            "echo \"trend $value f0 \$&f0 vpp \$&vpp\""
    }
    lappend lines "echo \"trend done\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Netlist text with the L of every high-poly resistor times a factor
# Continuation lines join the X line they follow; only the line that
# holds the L is changed, and every other line is left as it is.
proc kerf::trend::scale {text factor} {
    variable resistor_model
    if {![kerf::sizes::finite $factor] || $factor <= 0} {
        error "resistor factor '$factor' is not a positive number"
    }
    set lines [split $text \n]

    # Group the physical lines of each logical line
    set groups {}
    set index 0
    foreach line $lines {
        if {[string match +* $line] && [llength $groups]} {
            lset groups end [list {*}[lindex $groups end] $index]
        } else {
            lappend groups [list $index]
        }
        incr index
    }

    # Scale the L of each resistor instance
    set count 0
    foreach group $groups {
        set joined [join [lmap index $group {string trimleft [lindex $lines $index] +}] " "]
        if {![string match -nocase x* $joined]} continue
        set model [model_of $joined]
        if {![string match -nocase $resistor_model $model]} continue
        set holders [lmap index $group {
            if {![regexp -nocase {(^|\s)L=} [lindex $lines $index]]} continue
            set index
        }]
        if {[llength $holders] != 1 || [regexp -nocase -all {(^|\s)L=} $joined] != 1} {
            error "resistor line '$joined' has no single L="
        }
        set index [lindex $holders 0]
        set line [lindex $lines $index]
        regexp -nocase -indices {(?:^|\s)L=(\S+)} $line -> span
        set length [string range $line {*}$span]
        if {![kerf::sizes::finite $length] || $length <= 0} {
            error "resistor line '$joined': L '$length' is not a positive number"
        }
        set scaled [format %.6g [expr {$length * $factor}]]
        lset lines $index [string replace $line {*}$span $scaled]
        incr count
    }
    if {!$count} {
        error "netlist has no $resistor_model instance to scale"
    }
    return [join $lines \n]
}

# Model of an X line: the last word before the first parameter
proc kerf::trend::model_of {line} {
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        return [lindex $words end]
    }
    return [lindex $words [expr {$first - 1}]]
}

# Write the decks of a sweep under a folder, giving ngspice_batch tasks
# Each task is {key folder deck values}. A vctrl sweep is one deck in
# folder/vctrl; a resistor sweep is one folder a factor, folder/factor_N,
# with the scaled netlist beside its deck.
proc kerf::trend::prepare {netlist cell sweep values probe pdk_root folder {step {}}} {
    if {![file isfile $netlist]} {
        error "no netlist at $netlist"
    }
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no kit models at $library"
    }
    set netlist [file normalize $netlist]
    set tasks {}
    if {$sweep eq "resistor"} {
        set text [kerf::run::slurp $netlist]
        set number 0
        foreach value $values {
            incr number
            set run [file normalize [file join $folder factor_$number]]
            file mkdir $run
            set copy [file join $run $cell.spice]
            kerf::run::spill $copy [scale $text $value]
            set path [file join $run trend.sp]
            kerf::run::spill $path [deck $copy $cell $sweep [list $value] $probe $pdk_root $step]
            lappend tasks [list factor_$number $run $path [list $value]]
        }
    } else {
        set run [file normalize [file join $folder $sweep]]
        file mkdir $run
        set path [file join $run trend.sp]
        kerf::run::spill $path [deck $netlist $cell $sweep $values $probe $pdk_root $step]
        lappend tasks [list $sweep $run $path $values]
    }
    return $tasks
}

# Figures of a sweep by value, from ngspice runs under a folder
proc kerf::trend::measure {netlist cell sweep values probe pdk_root folder {jobs 1} {step {}}} {
    set tasks [prepare $netlist $cell $sweep $values $probe $pdk_root $folder $step]
    set statuses [kerf::run::ngspice_batch $tasks $jobs]
    set figures {}
    foreach task $tasks {
        lassign $task key run path expected
        set log [file join $run run.log]
        set failure [kerf::run::failure_text ngspice [dict get $statuses $key]]
        if {$failure ne {}} {
            error "trend run $key: $failure (see $log)"
        }
        if {[catch {parse [kerf::run::slurp $log] $expected} result]} {
            error "trend run $key: $result (see $log)"
        }
        set figures [dict merge $figures $result]
    }
    return $figures
}

# Figures that a trend run printed, by value
proc kerf::trend::parse {text values} {
    set figures {}
    set done 0
    foreach line [split $text \n] {
        if {[kerf::run::ngspice_error $line]} {
            error "trend output has an ngspice error: '[string trim $line]'"
        }
        if {$line eq "trend done"} {
            set done 1
            continue
        }
        if {![string match "trend *" $line]} continue
        if {![regexp {^trend (\S+) f0 (\S+) vpp (\S+)$} $line -> value f0 vpp]} {
            error "trend output line '$line' is not 'trend VALUE f0 F vpp V'"
        }
        foreach {name number} [list value $value f0 $f0 vpp $vpp] {
            if {![kerf::sizes::finite $number]} {
                error "trend output line '$line': $name '$number' is not a number"
            }
        }

        # Match the printed value to a requested one by number
        set key {}
        foreach wanted $values {
            if {[kerf::sizes::finite $wanted] && $wanted == $value} {
                set key $wanted
                break
            }
        }
        if {$key eq {}} {
            error "trend output line '$line': value $value was not asked for"
        }
        if {[dict exists $figures $key]} {
            error "trend output has value $key twice"
        }
        dict set figures $key [dict create f0 [expr {double($f0)}] vpp [expr {double($vpp)}]]
    }
    if {!$done} {
        error "trend output has no end line; the run did not finish"
    }
    foreach value $values {
        if {![dict exists $figures $value]} {
            error "trend output has no figures at value $value"
        }
    }
    return $figures
}

# Check that a figure moves one way at every step as x falls
# Points are {x value} pairs in any order. Each step, from one x to the
# next lower one, must move the figure by more than the resolution:
# {absolute A} in the figure's unit, or {relative R} of the larger
# magnitude of the two values.
proc kerf::trend::check {points figure direction resolution} {
    if {$direction ni {rises falls}} {
        error "trend direction '$direction' is not rises or falls"
    }
    if {[llength $resolution] != 2 || [lindex $resolution 0] ni {absolute relative}
        || ![kerf::sizes::finite [lindex $resolution 1]] || [lindex $resolution 1] < 0} {
        error "trend resolution '$resolution' is not {absolute A} or {relative R} with A or R a number of at least 0"
    }
    lassign $resolution kind amount

    # Read the points
    if {[llength $points] < 3} {
        error "$figure trend needs three points or more, not [llength $points]: $points"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "$figure trend point '$point' is not {x value}"
        }
        lassign $point x value
        if {![kerf::sizes::finite $x] || ![kerf::sizes::finite $value]} {
            error "$figure trend point '$point' is not two numbers"
        }
    }
    set sorted [lsort -real -decreasing -index 0 $points]
    set listing [join [lmap point $sorted {format "%g: %.6g" {*}$point}] ", "]

    # Walk from the highest x down
    set steps {}
    foreach upper [lrange $sorted 0 end-1] lower [lrange $sorted 1 end] {
        lassign $upper x_upper value_upper
        lassign $lower x_lower value_lower
        if {$x_upper == $x_lower} {
            error "$figure trend has x $x_upper twice ($listing)"
        }
        set change [expr {double($value_lower) - $value_upper}]
        if {$kind eq "relative"} {
            set reference [expr {max(abs($value_upper), abs($value_lower))}]
            set size [expr {$reference > 0 ? $change / $reference : 0.0}]
            set shown [format "%+.3f%%" [expr {$size * 100}]]
            set limit [format "%g%%" [expr {$amount * 100}]]
        } else {
            set size $change
            set shown [format "%+.4g" $size]
            set limit [format "%g" $amount]
        }
        set moved [expr {$direction eq "rises" ? $size > $amount : -$size > $amount}]
        if {!$moved} {
            set verb [expr {$direction eq "rises" ? "rise" : "fall"}]
            error [format "%s does not %s as x falls from %g to %g: %.6g to %.6g, %s, not past the resolution %s (%s)" \
                $figure $verb $x_upper $x_lower $value_upper $value_lower $shown $limit $listing]
        }
        lappend steps "$x_upper to $x_lower $shown"
    }
    return "$figure $direction as x falls: [join $steps {, }]"
}

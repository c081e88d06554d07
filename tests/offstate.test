# Off state after bursts stopped at six ring phases
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Rails of the off state and limits of the judge
set rails {a VDD b VSS ring VDD out VDD}
set rail_limit 0.050
set spread_limit 0.010
set number_pattern {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

# Run the burst stop deck on a cell, giving the ngspice log
proc run_burst_stop {cell {models 1}} {
    if {![file isfile $cell]} {
        error "no cell netlist at $cell, run make netlist first"
    }
    set directory [scratch offstate-[file rootname [file tail $cell]]]

    # Copy the cell first, because make netlist can rewrite it during the run
    set copy [file join $directory cell.spice]
    file copy -force $cell $copy

    # Write the run deck
    set lines [split [slurp [case burst_stop.sp]] \n]
    set deck [file join $directory burst_stop.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    if {$models} {
        set library [file join [kit_root] sky130A libs.tech combined sky130.lib.spice]
        if {![file isfile $library]} {
            close $channel
            error "no kit models at $library"
        }
        puts $channel ".lib $library tt"
    }
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.8"
    puts $channel ".include $copy"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel

    puts "   running burst_stop on [file tail $cell]"
    lassign [ngspice_run $deck] failed log
    set channel [open [file join $directory burst_stop.log] w]
    puts $channel $log
    close $channel

    # Keep the scratch directory of a failed run
    # ngspice can exit 0 after a failed tran or let, so its error lines fail the run too.
    set reported [regexp -line {^.*(\mError\M|\maborted\M|[Tt]imestep too small).*$} $log line]
    if {$failed || $reported} {
        if {!$reported} {
            set line [lindex [split [string trim $log] \n] end]
        }
        error "ngspice failed on [file tail $cell], log in $directory: [string trim $line]"
    }
    file delete -force $directory
    return $log
}

# Stop lines of a log
proc stop_lines {log} {
    return [lsearch -all -inline -regexp [split $log \n] {^stop }]
}

# Ring period in ps at each VCTRL end of a log
proc ring_periods {log} {
    set periods [dict create]
    foreach line [lsearch -all -inline -regexp [split $log \n] {^ring period }] {
        if {![regexp {^ring period at vctrl (\S+) V: (\S+) ps$} $line -> vctrl period] || \
                ![regexp $::number_pattern $period]} {
            error "unparsed period line '$line'"
        }
        dict set periods $vctrl $period
    }
    return $periods
}

# Faults of the off state over the stop lines of a run
# Malformed input, or a VCTRL end without stops 1 to 6 once each, is an error.
proc judge_stops {lines} {
    set pattern {^stop (\d+) at vctrl (\S+) V, (\S+) ps after rise 3: a (\S+) V, b (\S+) V, ring (\S+) V, out (\S+) V, supply (\S+) V$}
    set ends [dict create]
    foreach line $lines {
        if {![regexp $pattern $line -> number vctrl after a b ring out supply]} {
            error "unparsed stop line '$line'"
        }
        foreach value [list $vctrl $after $a $b $ring $out $supply] {
            if {![regexp $::number_pattern $value]} {
                error "unparsed value '$value' in stop line '$line'"
            }
        }
        dict lappend ends $vctrl [dict create number $number a $a b $b ring $ring out $out supply $supply]
    }
    if {![dict size $ends]} {
        error "no stop lines"
    }

    set faults {}
    dict for {vctrl stops} $ends {
        set numbers [lsort -integer [lmap stop $stops {dict get $stop number}]]
        if {$numbers ne {1 2 3 4 5 6}} {
            error "vctrl $vctrl V: stops [join $numbers {, }], expected 1 to 6"
        }
        dict for {node rail} $::rails {
            foreach stop $stops {
                set level [dict get $stop $node]
                set target [expr {$rail eq "VDD" ? [dict get $stop supply] : 0.0}]
                set distance [expr {abs($level - $target)}]
                if {$distance > $::rail_limit} {
                    lappend faults [format "vctrl %s V stop %d: %s at %.4f V, %.1f mV from %s" \
                        $vctrl [dict get $stop number] $node $level [expr {$distance * 1e3}] $rail]
                }
            }
            set levels [lmap stop $stops {dict get $stop $node}]
            set spread [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
            if {$spread >= $::spread_limit} {
                lappend faults [format "vctrl %s V: %s spreads %.1f mV over the stops" \
                    $vctrl $node [expr {$spread * 1e3}]]
            }
        }
    }
    return $faults
}

# Hand-written stop lines at VCTRL = 0 V
# Each pair of arguments gives a stop number, or every, and levels to change there.
proc stop_list {count args} {
    set lines {}
    for {set number 1} {$number <= $count} {incr number} {
        set levels [dict create a 1.8 b 0 ring 1.8 out 1.8]
        foreach {which changes} $args {
            if {$which eq "every" || $which == $number} {
                set levels [dict merge $levels $changes]
            }
        }
        set after [expr {($number - 1) * 35}]
        lappend lines [format "stop %d at vctrl 0 V, %s ps after rise 3: a %s V, b %s V, ring %s V, out %s V, supply 1.8 V" \
            $number $after {*}[dict values $levels]]
    }
    return $lines
}

# Real block at tt
test offstate-block {the block ends all six burst stops in the one off state at both VCTRL ends} -body {
    set log [run_burst_stop [file join $::root build netlist uwb_ring.spice]]
    dict for {vctrl period} [ring_periods $log] {
        puts "   ring period at vctrl $vctrl V: $period ps"
    }
    foreach line [stop_lines $log] {
        puts "   $line"
    }
    list [dict keys [ring_periods $log]] [judge_stops [stop_lines $log]]
} -result {{0 1.8} {}}

# Stand-in that holds the phase at which EN falls
test offstate-latch {a cell that holds its stop phase is rejected on every node at both ends} -body {
    set log [run_burst_stop [case burst_latch.sp] 0]
    set spreads {}
    foreach fault [judge_stops [stop_lines $log]] {
        if {[regexp {^vctrl (\S+) V: (\w+) spreads} $fault -> vctrl node]} {
            lappend spreads [list $vctrl $node]
        }
    }
    lsort $spreads
} -result {{0 a} {0 b} {0 out} {0 ring} {1.8 a} {1.8 b} {1.8 out} {1.8 ring}}

# Missing and broken cells
test offstate-no-netlist {a missing cell netlist is an error} -body {
    run_burst_stop [file join $::root build netlist nocell.spice]
} -returnCodes error -match glob -result {no cell netlist at *nocell.spice, run make netlist first}

test offstate-garbled-cell {a failed ngspice run is an error} -body {
    run_burst_stop [case garbled_cell.sp] 0
} -cleanup {
    file delete -force [file join $::root build tests offstate-garbled_cell-[pid]]
} -returnCodes error -match glob -result {ngspice failed on garbled_cell.sp*}

# Judge on equal stops
test judge-equal {six equal stops at the rails give no fault} -body {
    judge_stops [stop_list 6]
} -result {}

# Spread just under and just past the limit, odd stop first and last
test judge-spread-under {a stop 9.9 mV off the others gives no fault} -body {
    judge_stops [stop_list 6 1 {a 1.7901}]
} -result {}

test judge-spread-first {a first stop 10.1 mV off the others fails} -body {
    judge_stops [stop_list 6 1 {a 1.7899}]
} -result {{vctrl 0 V: a spreads 10.1 mV over the stops}}

test judge-spread-last {a last stop 10.1 mV off the others fails} -body {
    judge_stops [stop_list 6 6 {a 1.7899}]
} -result {{vctrl 0 V: a spreads 10.1 mV over the stops}}

test judge-spread-high {a stop 10.1 mV above the others fails on b} -body {
    judge_stops [stop_list 6 4 {b 0.0101}]
} -result {{vctrl 0 V: b spreads 10.1 mV over the stops}}

# Rail distance just inside and just past the limit
test judge-rail-inside {every stop 49.9 mV from the rail gives no fault} -body {
    judge_stops [stop_list 6 every {out 1.7501 b 0.0499}]
} -result {}

test judge-rail-high-node {a high node 50.1 mV under VDD fails at every stop} -body {
    judge_stops [stop_list 6 every {out 1.7499}]
} -result {{vctrl 0 V stop 1: out at 1.7499 V, 50.1 mV from VDD} {vctrl 0 V stop 2: out at 1.7499 V, 50.1 mV from VDD} {vctrl 0 V stop 3: out at 1.7499 V, 50.1 mV from VDD} {vctrl 0 V stop 4: out at 1.7499 V, 50.1 mV from VDD} {vctrl 0 V stop 5: out at 1.7499 V, 50.1 mV from VDD} {vctrl 0 V stop 6: out at 1.7499 V, 50.1 mV from VDD}}

test judge-rail-low-node {b 50.1 mV over VSS fails at every stop} -body {
    llength [lsearch -all [judge_stops [stop_list 6 every {b 0.0501}]] {*b at 0.0501 V, 50.1 mV from VSS}]
} -result 6

# Stop count and garbled input
test judge-five-stops {five stops instead of six are an error} -body {
    judge_stops [stop_list 5]
} -returnCodes error -result {vctrl 0 V: stops 1, 2, 3, 4, 5, expected 1 to 6}

test judge-repeated-stop {a stop given twice is an error} -body {
    judge_stops [lreplace [stop_list 6] 5 5 [lindex [stop_list 6] 4]]
} -returnCodes error -result {vctrl 0 V: stops 1, 2, 3, 4, 5, 5, expected 1 to 6}

test judge-no-stops {no stop lines are an error} -body {
    judge_stops {}
} -returnCodes error -result {no stop lines}

test judge-garbled-line {a cut stop line is an error} -body {
    set lines [stop_list 6]
    lset lines 2 [string range [lindex $lines 2] 0 60]
    judge_stops $lines
} -returnCodes error -match glob -result {unparsed stop line 'stop 3 at vctrl 0 V*'}

test judge-garbled-level {a level that is no number is an error} -body {
    judge_stops [stop_list 6 3 {b nan}]
} -returnCodes error -match glob -result {unparsed value 'nan' in stop line 'stop 3 *'}

test judge-garbled-period {a period that is no number is an error} -body {
    ring_periods "ring period at vctrl 0 V:  ps"
} -returnCodes error -result {unparsed period line 'ring period at vctrl 0 V:  ps'}

cleanupTests

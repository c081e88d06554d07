# Start spread of the burst bench
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root perf start_spread.tcl]
package require kerf::corners

set figure_names {t_first_ns start_spread_ps energy_pj}
set number_pattern {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

# Largest value of one row of a limits file
proc row_max {path name} {
    set rows [lmap row [kerf::corners::tables $path spec] {
        if {![dict exists $row name] || [dict get $row name] ne $name} continue
        set row
    }]
    if {[llength $rows] != 1} {
        error "limits file $path: [llength $rows] rows named $name, expected one"
    }
    set row [lindex $rows 0]
    if {![dict exists $row max] || ![string is double -strict [dict get $row max]]} {
        error "limits file $path: row $name has no numeric max"
    }
    return [dict get $row max]
}

set spread_limit [row_max [file join $root signoff uwb_ring.limits.toml] start_repeat]

# Figures of a burst bench log
# An ngspice error line, or a figure line missing, repeated or garbled, is an error.
proc burst_figures {log} {
    set lines [split [string map {\r {}} $log] \n]
    foreach line $lines {
        if {[regexp -nocase {\merror\M|\maborted\M|timestep too small|\minterrupted\M|\mfailed\M} $line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }

    set figures [dict create]
    foreach line $lines {
        if {![regexp {^\s*([a-z_]+)\M} $line -> name] || $name ni $::figure_names} continue
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] || \
                ![regexp $::number_pattern $value]} {
            error "unparsed figure line '[string trim $line]'"
        }
        if {[dict exists $figures $name]} {
            error "figure $name given twice"
        }
        dict set figures $name $value
    }

    # Reject figures that no finished run can give
    # The bench starts its latest delay at 0 and its energy at 0, so a run
    # whose burst lines were never reached still prints numbers.
    set result [dict create]
    foreach name $::figure_names {
        if {![dict exists $figures $name]} {
            error "no $name line in the log"
        }
        dict set result $name [dict get $figures $name]
    }
    if {[dict get $result start_spread_ps] < 0} {
        error "start_spread_ps [dict get $result start_spread_ps] is negative"
    }
    foreach name {t_first_ns energy_pj} {
        if {[dict get $result $name] <= 0} {
            error "$name [dict get $result $name] is not above zero"
        }
    }
    return $result
}

# Start spread against the start_repeat row
proc spread_verdict {figures} {
    if {[dict get $figures start_spread_ps] <= $::spread_limit} {
        return "within $::spread_limit ps"
    }
    return "over $::spread_limit ps"
}

# Run the burst bench on a cell, giving its figures
# With open_reset set, the reset device's drain is moved off net a in the copy.
proc run_burst {cell {open_reset 0}} {
    if {![file isfile $cell]} {
        error "no cell netlist at $cell, run make netlist first"
    }
    set label [file tail $cell]
    set tag [file rootname $label]
    if {$open_reset} {
        append label " with the reset drain opened"
        append tag -$start_spread::open_net
    }
    set directory [scratch burst-$tag]

    # Copy the cell first, because make netlist can rewrite it during the run
    set copy [file join $directory cell.spice]
    if {$open_reset} {
        set channel [open $copy w]
        puts -nonewline $channel [start_spread::open_reset_drain [slurp $cell]]
        close $channel
    } else {
        file copy -force $cell $copy
    }

    # Write the run deck
    set library [file join [kit_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no kit models at $library"
    }
    set lines [split [slurp [file join $::root benches burst.sp]] \n]
    set deck [file join $directory burst.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".lib $library tt"
    puts $channel ".option seed=1"
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.8"
    puts $channel ".include $copy"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel

    puts "   running burst bench on $label"
    flush stdout
    set start [clock milliseconds]
    lassign [ngspice_run $deck] failed log
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open [file join $directory burst.log] w]
    puts $channel $log
    close $channel
    puts [format "   ngspice ran %.1f s" $seconds]

    # Keep the scratch directory of a failed run
    if {$failed} {
        set line [lindex [split [string trim $log] \n] end]
        error "ngspice failed on $label, log in $directory: [string trim $line]"
    }
    if {[catch {burst_figures $log} figures]} {
        error "burst bench failed on $label, log in $directory: $figures"
    }
    file delete -force $directory

    # Print the period, energy and burst lines
    foreach line [lsearch -all -inline -regexp [split $log \n] {^(period|energy|burst) }] {
        puts "   $line"
    }
    dict for {name value} $figures {
        puts "   $name = $value"
    }
    return $figures
}

# Good log with one figure line replaced
proc good_log {name value} {
    set log [slurp [case burst_log_good.txt]]
    if {![regsub -line "^$name = .*$" $log "$name = $value" log]} {
        error "no $name line in burst_log_good.txt"
    }
    return $log
}

# First sketch, tri-state stage 1, with and without the reset device
test burst-sketch-reset {the sketch with the reset device holds the start spread} -body {
    spread_verdict [run_burst [case burst_sketch_reset.sp]]
} -result "within $spread_limit ps"

test burst-sketch-no-reset {the sketch without the reset device misses the start spread} -body {
    spread_verdict [run_burst [case burst_sketch_no_reset.sp]]
} -result "over $spread_limit ps"

# Block as drawn and with the reset drain opened
test burst-block {the block holds the start spread} -body {
    spread_verdict [run_burst [file join $root build netlist uwb_ring.spice]]
} -result "within $spread_limit ps"

test burst-block-reset-open {the block with the reset drain opened misses the start spread} -body {
    spread_verdict [run_burst [file join $root build netlist uwb_ring.spice] 1]
} -result "over $spread_limit ps"

# Missing cell
test burst-no-netlist {a missing cell netlist is an error} -body {
    run_burst [file join $root build netlist nocell.spice]
} -returnCodes error -match glob -result {no cell netlist at *nocell.spice, run make netlist first}

# Figure parser on hand-written logs
test figures-good {a whole log gives its three figures} -body {
    burst_figures [slurp [case burst_log_good.txt]]
} -result {t_first_ns 0.218095 start_spread_ps 13.225 energy_pj 8.77607}

test figures-missing {a log without its energy line is an error} -body {
    burst_figures [slurp [case burst_log_missing.txt]]
} -returnCodes error -result {no energy_pj line in the log}

test figures-repeated {a log with its spread line twice is an error} -body {
    burst_figures [slurp [case burst_log_repeated.txt]]
} -returnCodes error -result {figure start_spread_ps given twice}

test figures-garbled {a figure that is no number is an error} -body {
    burst_figures [slurp [case burst_log_garbled.txt]]
} -returnCodes error -result {unparsed figure line 't_first_ns = 0.21.8095'}

test figures-error-line {an ngspice error line is an error} -body {
    burst_figures [slurp [case burst_log_error.txt]]
} -returnCodes error -result {ngspice reported 'Error: measure  fall  when(WHEN) : out of interval'}

# Figures at and past their floors
test figures-spread-zero {a spread of exactly 0 ps is a figure} -body {
    dict get [burst_figures [good_log start_spread_ps 0]] start_spread_ps
} -result 0

test figures-spread-negative {a negative spread is an error} -body {
    burst_figures [good_log start_spread_ps -0.001]
} -returnCodes error -result {start_spread_ps -0.001 is negative}

test figures-energy-zero {an energy of 0 pJ is an error} -body {
    burst_figures [good_log energy_pj 0]
} -returnCodes error -result {energy_pj 0 is not above zero}

test figures-first-zero {a first fall at 0 ns is an error} -body {
    burst_figures [good_log t_first_ns 0]
} -returnCodes error -result {t_first_ns 0 is not above zero}

# Verdict at and just past the limit
test verdict-at-limit {a spread at the limit holds the row} -body {
    spread_verdict [dict create start_spread_ps $spread_limit]
} -result "within $spread_limit ps"

test verdict-past-limit {a spread 0.01 ps past the limit misses the row} -body {
    spread_verdict [dict create start_spread_ps [expr {$spread_limit + 0.01}]]
} -result "over $spread_limit ps"

# Limit row
test limit-read {the start_repeat row gives 30 ps} -body {
    set spread_limit
} -result 30

test limit-missing-row {a row absent from the limits file is an error} -body {
    row_max [file join $root signoff uwb_ring.limits.toml] norow
} -returnCodes error -match glob -result {limits file *uwb_ring.limits.toml: 0 rows named norow, expected one}

cleanupTests

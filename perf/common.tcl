# Helpers of the perf scripts
# A script sets script_name and usage before it sources this file.

proc usage {} {
    puts stderr $::usage
    exit 1
}

proc say {text} {
    puts "[clock format [clock seconds] -format %H:%M:%S] $text"
    flush stdout
}

proc fail {text} {
    puts stderr "$::script_name: $text"
    exit 1
}

# Path relative to the project root, where it lies inside it
proc relative {path} {
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# File and command helpers of the tool
lappend auto_path [file join $::root lib]
package require kerf::run
interp alias {} slurp {} kerf::run::slurp
interp alias {} spill {} kerf::run::spill
interp alias {} launch {} kerf::run::launch
interp alias {} failure_text {} kerf::run::failure_text

proc elapsed {start} {
    set seconds [expr {[clock seconds] - $start}]
    return [format "%d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# Kit models and the f0 deck of the loss scripts
set f0_deck_name perf/f0_ss.sp
set f0_process ss
set f0_temperature 85
set f0_supply 1.71

proc pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {}} {
        return $::env(PDK_ROOT)
    }
    if {![regexp -line {^PDK_ROOT\s*\?=\s*(\S+)\s*$} [slurp [file join $::root Makefile]] -> path]} {
        fail "no PDK_ROOT in the environment and no default in the Makefile"
    }
    return $path
}

proc f0_models {} {
    set models [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        fail "models $models: not found"
    }
    return $models
}

# Deck of the f0 point on one netlist
# The corner and the cell go in after the title line.
proc f0_deck {models netlist} {
    set path [file join $::root $::f0_deck_name]
    if {![file readable $path]} {
        fail "deck $::f0_deck_name: not found"
    }
    set deck [split [string trimright [slurp $path] \n] \n]
    set lines [list [lindex $deck 0] ".lib $models $::f0_process" ".temp $::f0_temperature" \
        ".param vdd=$::f0_supply" ".include $netlist" {*}[lrange $deck 1 end]]
    return [join $lines \n]\n
}

# Run the deck of every row that has not failed, at most jobs at once
# Each row holds deck and log, and gets f0 or failed.
proc run_rows {rows jobs} {
    if {[auto_execok ngspice] eq {}} {
        fail "ngspice: not found"
    }
    set ::run_rows $rows
    set ::run_queue {}
    dict for {row plan} $rows {
        if {![dict exists $plan failed]} {
            lappend ::run_queue $row
        }
    }
    set ::run_jobs $jobs
    set ::run_count 0
    set ::run_done 0

    # Stop on an error inside a callback, which would otherwise leave vwait waiting
    interp bgerror {} {apply {{message options} {
        puts stderr "$::script_name: [dict get $options -errorinfo]"
        exit 1
    }}}
    after idle start_rows
    vwait ::run_done
    return $::run_rows
}

proc start_rows {} {
    while {$::run_count < $::run_jobs && [llength $::run_queue]} {
        set ::run_queue [lassign $::run_queue row]
        incr ::run_count
        set deck [dict get $::run_rows $row deck]
        dict set ::run_rows $row start [clock seconds]
        say "$row start: [relative $deck]"
        launch [file dirname $deck] [list ngspice -b $deck] [dict get $::run_rows $row log] \
            [list row_finished $row]
    }
    if {!$::run_count && ![llength $::run_queue]} {
        set ::run_done 1
    }
}

# Take f0 from the log of a finished run
# ngspice exits 0 when a meas fails, so a run counts only with exactly one
# positive f0 line.
proc row_finished {row status} {
    set log [dict get $::run_rows $row log]
    set failure [failure_text ngspice $status]
    if {$failure ne {}} {
        dict set ::run_rows $row failed "$failure; see [relative $log]"
    } else {
        set values [regexp -all -line -inline {^f0 = (.*)$} [slurp $log]]
        set value [string trim [lindex $values 1]]
        if {[llength $values] != 2 || ![string is double -strict $value] || !($value > 0)} {
            dict set ::run_rows $row failed "no f0 in [relative $log]"
        } else {
            dict set ::run_rows $row f0 $value
        }
    }
    set took [elapsed [dict get $::run_rows $row start]]
    if {[dict exists $::run_rows $row failed]} {
        say "$row failed in $took: [dict get $::run_rows $row failed]"
    } else {
        say "$row done in $took: [format %.3f [dict get $::run_rows $row f0]] GHz"
    }
    incr ::run_count -1
    start_rows
}

# Change of f0 against a reference, in percent, empty without a reference
proc percent_change {f0 reference} {
    if {$reference eq {}} {
        return {}
    }
    return [format %+.1f [expr {100.0 * ($f0 - $reference) / $reference}]]
}

# Write one bench run of a cell netlist at one corner, giving its task for kerf::run::logs
# The kit's root and name are the calling script's pdk_root and pdk.
proc bench_task {label directory bench corner corners cells} {
    package require kerf::bench
    package require kerf::corners
    file mkdir $directory
    spill [file join $directory cells.spice] $cells
    spill [file join $directory run.sp] [kerf::bench::deck [kerf::bench::body [file join $::root benches] $bench] \
        [kerf::corners::get $corners $corner] $::pdk_root $::pdk cells.spice]
    return [list $label $directory [file join $directory run.sp]]
}


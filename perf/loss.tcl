# uwb_ring frequency loss by resistor group
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kerf::paths

set usage "usage: tclsh perf/loss.tcl EXTRACTED ?SCHEMATIC? ?-jobs 2?"
set script_name loss
source [file join $root perf common.tcl]
set deck_name perf/f0_ss.sp
set process ss
set temperature 85
set supply 1.71

# Read the arguments
set inputs {}
set jobs 2
set jobs_given 0
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-jobs"} {
        incr index
        if {$jobs_given || $index >= [llength $argv]} {
            usage
        }
        set jobs [lindex $argv $index]
        set jobs_given 1
    } elseif {[string match -* $word]} {
        usage
    } else {
        lappend inputs $word
    }
}
if {[llength $inputs] < 1 || [llength $inputs] > 2} {
    usage
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage
}
lassign [lmap path $inputs {file normalize $path}] extracted schematic
foreach path [list $extracted $schematic] {
    if {$path ne {} && ![file readable $path]} {
        fail "netlist $path: not found"
    }
}

# Parse the extracted netlist before anything runs
set text [slurp $extracted]
if {[catch {kerf::paths::parse_netlist $text "netlist $extracted"} message]} {
    fail $message
}

# Find the models, the deck and ngspice
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {}} {
    set pdk_root $::env(PDK_ROOT)
} elseif {![regexp -line {^PDK_ROOT\s*\?=\s*(\S+)\s*$} [slurp [file join $root Makefile]] -> pdk_root]} {
    fail "no PDK_ROOT in the environment and no default in the Makefile"
}
set models [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
if {![file readable $models]} {
    fail "models $models: not found"
}
set deck_path [file join $root $deck_name]
if {![file readable $deck_path]} {
    fail "deck $deck_name: not found"
}
if {[auto_execok ngspice] eq {}} {
    fail "ngspice: not found"
}

# Short each group in its own copy of the extracted netlist
# A group with no resistors is kept as a failed row, so the others still run.
set folder [file join $root build loss [file rootname [file tail $extracted]]]
file mkdir $folder
set rows [dict create extracted [dict create label "extracted ([file tail $extracted])" \
    netlist $extracted shorted 0]]
foreach group [dict keys $kerf::paths::groups] {
    if {[catch {
        set count [llength [kerf::paths::group_resistors $text $group]]
        set shorted [kerf::paths::short_group $text $group]
    } message]} {
        dict set rows $group [dict create label $group shorted {} refused $message]
        continue
    }
    set copy [file join $folder $group.spice]
    spill $copy $shorted
    dict set rows $group [dict create label $group netlist $copy shorted $count]
}
if {$schematic ne {}} {
    dict set rows schematic [dict create label "schematic ([file tail $schematic])" \
        netlist $schematic shorted {}]
}

# Write a deck for each row, adding the corner and the cell after the title
set deck [split [string trimright [slurp $deck_path] \n] \n]
dict for {row plan} $rows {
    if {[dict exists $plan refused]} continue
    set lines [list [lindex $deck 0] ".lib $models $process" ".temp $temperature" \
        ".param vdd=$supply" ".include [dict get $plan netlist]" {*}[lrange $deck 1 end]]
    set path [file join $folder $row.sp]
    spill $path [join $lines \n]\n
    dict set rows $row deck $path
    dict set rows $row log [file join $folder $row.log]
}

# Take f0 from the log of a finished run
# ngspice exits 0 when a meas fails, so a run counts only with exactly one
# positive f0 line.
proc finished {row status} {
    global rows running
    set log [dict get $rows $row log]
    set failure [failure_text ngspice $status]
    if {$failure ne {}} {
        dict set rows $row failed "$failure; see [relative $log]"
    } else {
        set values [regexp -all -line -inline {^f0 = (.*)$} [slurp $log]]
        set value [string trim [lindex $values 1]]
        if {[llength $values] != 2 || ![string is double -strict $value] || !($value > 0)} {
            dict set rows $row failed "no f0 in [relative $log]"
        } else {
            dict set rows $row f0 $value
        }
    }
    if {[dict exists $rows $row failed]} {
        say "$row failed in [elapsed [dict get $rows $row start]]: [dict get $rows $row failed]"
    } else {
        say "$row done in [elapsed [dict get $rows $row start]]: [format %.3f [dict get $rows $row f0]] GHz"
    }
    incr running -1
    start_runs
}

proc start_runs {} {
    global queue running jobs rows
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue row]
        incr running
        dict set rows $row start [clock seconds]
        say "$row start: [relative [dict get $rows $row deck]]"
        launch $::folder [list ngspice -b [dict get $rows $row deck]] [dict get $rows $row log] \
            [list finished $row]
    }
    if {!$running && ![llength $queue]} {
        set ::done 1
    }
}

# Stop on an error inside a callback, which would otherwise leave vwait waiting
interp bgerror {} {apply {{message options} {
    puts stderr "loss: [dict get $options -errorinfo]"
    exit 1
}}}

# Run the decks
set queue {}
dict for {row plan} $rows {
    if {[dict exists $plan refused]} {
        dict set rows $row failed [dict get $plan refused]
        say "$row failed: [dict get $plan refused]"
    } else {
        lappend queue $row
    }
}
set running 0
set started [clock seconds]
say "loss: [llength $queue] runs of $deck_name at $process, $jobs at once, into [relative $folder]"
after idle start_runs
vwait done

# Print the table
set reference {}
if {![dict exists $rows extracted failed]} {
    set reference [dict get $rows extracted f0]
}
set lines [list "| Netlist | Resistors shorted | f0 (GHz) | Change (%) |" "|---|---|---|---|"]
set failures 0
dict for {row plan} $rows {
    set cells [list [dict get $plan label] [dict get $plan shorted]]
    if {[dict exists $plan failed]} {
        incr failures
        lappend cells "failed: [dict get $plan failed]" {}
    } else {
        set f0 [dict get $plan f0]
        lappend cells [format %.3f $f0]
        if {$reference eq {}} {
            lappend cells {}
        } else {
            lappend cells [format %+.1f [expr {100.0 * ($f0 - $reference) / $reference}]]
        }
    }
    lappend lines "| [join $cells { | }] |"
}
puts ""
puts [join $lines \n]
puts ""
say "loss: [dict size $rows] rows, $failures failed, [elapsed $started]"
exit [expr {$failures > 0}]

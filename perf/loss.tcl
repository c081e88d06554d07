# uwb_ring frequency loss by resistor group
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kerf::paths

set usage "usage: tclsh perf/loss.tcl EXTRACTED ?SCHEMATIC? ?-jobs 2?"
set script_name loss
source [file join $root perf common.tcl]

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

# Find the models
set models [f0_models]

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

# Write a deck for each row
dict for {row plan} $rows {
    if {[dict exists $plan refused]} continue
    set path [file join $folder $row.sp]
    spill $path [f0_deck $models [dict get $plan netlist]]
    dict set rows $row deck $path
    dict set rows $row log [file join $folder $row.log]
}

# Run the decks
set count 0
dict for {row plan} $rows {
    if {[dict exists $plan refused]} {
        dict set rows $row failed [dict get $plan refused]
        say "$row failed: [dict get $plan refused]"
    } else {
        incr count
    }
}
set started [clock seconds]
say "loss: $count runs of $f0_deck_name at $f0_process, $jobs at once, into [relative $folder]"
set rows [run_rows $rows $jobs]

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
        lappend cells [format %.3f $f0] [percent_change $f0 $reference]
    }
    lappend lines "| [join $cells { | }] |"
}
puts ""
puts [join $lines \n]
puts ""
say "loss: [dict size $rows] rows, $failures failed, [elapsed $started]"
exit [expr {$failures > 0}]

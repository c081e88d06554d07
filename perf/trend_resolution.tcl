# Resolution of the trend measures
# ngspice runs are deterministic, so the resolution of f0 and Vpp is taken
# as their largest change when the transient step goes from 2 ps to 1 ps.
# kerf::trend::resolution is set from the largest changes this prints.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kerf::trend

set usage "usage: tclsh perf/trend_resolution.tcl ?-jobs 2?"
set script_name trend_resolution
source [file join $root perf common.tcl]
set cells {inverter_pmos plain}
set probes {ring buf}
set values {0 0.3 0.6 0.9}
set steps {2p 1p}

# Read the arguments
set jobs 2
if {[llength $argv] == 2 && [lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    usage
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage
}

# Find the kit and the netlists
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {}} {
    set pdk_root $::env(PDK_ROOT)
} elseif {![regexp -line {^PDK_ROOT\s*\?=\s*(\S+)\s*$} [slurp [file join $root Makefile]] -> pdk_root]} {
    fail "no PDK_ROOT in the environment and no default in the Makefile"
}
foreach cell $cells {
    set netlist [file join $root build netlist $cell.spice]
    if {![file isfile $netlist]} {
        fail "no netlist at [relative $netlist]; run make netlist"
    }
}

# Write every deck, one a cell, probe and step
set folder [file join $root build perf trend_resolution]
file delete -force $folder
set tasks {}
foreach cell $cells {
    set netlist [file join $root build netlist $cell.spice]
    foreach probe $probes {
        foreach step $steps {
            set run [file join $folder $cell $probe $step]
            lassign [lindex [kerf::trend::prepare $netlist $cell vctrl $values $probe $pdk_root $run $step] 0] \
                key directory deck
            lappend tasks [list [list $cell $probe $step] $directory $deck]
        }
    }
}

# Run them
set start [clock seconds]
say "running [llength $tasks] ngspice decks of [llength $values] transients, $jobs at a time"
set statuses [kerf::run::ngspice_batch $tasks $jobs]
say "ran in [elapsed $start]"

# Read the figures
set figures {}
foreach task $tasks {
    lassign $task key directory
    set log [file join $directory run.log]
    set failure [failure_text ngspice [dict get $statuses $key]]
    if {$failure ne {}} {
        fail "[join $key { }]: $failure (see [relative $log])"
    }
    if {[catch {kerf::trend::parse [slurp $log] $values} result]} {
        fail "[join $key { }]: $result (see [relative $log])"
    }
    dict set figures {*}$key $result
}

# Compare the steps
set f0_largest 0.0
set f0_where {}
set vpp_largest 0.0
set vpp_where {}
puts [format "%-14s %-5s %6s %12s %12s %9s %9s %9s %9s" \
    cell probe vctrl "f0 2p" "f0 1p" change "vpp 2p" "vpp 1p" change]
foreach cell $cells {
    foreach probe $probes {
        foreach value $values {
            set coarse [dict get $figures $cell $probe 2p $value]
            set fine [dict get $figures $cell $probe 1p $value]
            set f0_coarse [dict get $coarse f0]
            set f0_fine [dict get $fine f0]
            if {$f0_coarse <= 0 || $f0_fine <= 0} {
                fail "$cell at VCTRL $value V does not oscillate"
            }
            set f0_change [expr {abs($f0_fine - $f0_coarse) / max($f0_coarse, $f0_fine)}]
            set vpp_change [expr {abs([dict get $fine vpp] - [dict get $coarse vpp])}]
            puts [format "%-14s %-5s %6s %12.6g %12.6g %8.4f%% %9.5f %9.5f %7.3f mV" \
                $cell $probe $value $f0_coarse $f0_fine [expr {$f0_change * 100}] \
                [dict get $coarse vpp] [dict get $fine vpp] [expr {$vpp_change * 1e3}]]
            if {$f0_change > $f0_largest} {
                set f0_largest $f0_change
                set f0_where "$cell, VCTRL $value V"
            }
            if {$vpp_change > $vpp_largest} {
                set vpp_largest $vpp_change
                set vpp_where "$cell $probe, VCTRL $value V"
            }
        }
    }
}

# Summary against the resolutions in use
set resolution $kerf::trend::resolution
puts [format "largest f0 change %.4f%% (%s); resolution %s" \
    [expr {$f0_largest * 100}] $f0_where [dict get $resolution f0]]
puts [format "largest vpp change %.3f mV (%s); resolution %s" \
    [expr {$vpp_largest * 1e3}] $vpp_where [dict get $resolution vpp]]
set covered [expr {$f0_largest <= [lindex [dict get $resolution f0] 1]
    && $vpp_largest <= [lindex [dict get $resolution vpp] 1]}]
if {!$covered} {
    fail "a change is over the resolution in kerf::trend::resolution"
}
say "both resolutions cover the largest changes"

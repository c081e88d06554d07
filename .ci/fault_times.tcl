# Fault build and command times of a sign-off run
package require Tcl 8.6
package require json

proc fail {text} {
    puts stderr "fault_times: $text"
    exit 1
}

# Time of one step of a fault, build or command, from its folder
# signoff writes STEP.log.cmd as the step starts and STEP.log as it ends.
proc step_seconds {folder step} {
    foreach name [list $step.log.cmd $step.log] {
        if {![file exists [file join $folder $name]]} {
            error "no $name in $folder"
        }
    }
    set start [file mtime [file join $folder $step.log.cmd]]
    set end [file mtime [file join $folder $step.log]]
    if {$end < $start} {
        error "$step.log in $folder is older than its command"
    }
    return [expr {$end - $start}]
}

# Times of the steps that a fault ran, as text
# A fault runs a build, a command or both; a folder with neither fails.
proc fault_steps {folder} {
    set parts {}
    foreach step {build command} {
        if {[file exists [file join $folder $step.log.cmd]] || ($step eq "build" && [file exists [file join $folder build.log]])} {
            lappend parts "$step took [step_seconds $folder $step] s"
        }
    }
    if {![llength $parts]} {
        error "no build.log.cmd or command.log.cmd in $folder"
    }
    return [join $parts {, }]
}

# Fault items of a report
proc fault_items {text} {
    if {[catch {json::json2dict $text} report]} {
        error "report is not JSON"
    }
    if {![dict exists $report checks faults items]} {
        error "report has no faults check"
    }
    set items [dict get $report checks faults items]
    if {![llength $items]} {
        error "report lists no fault"
    }
    set result {}
    foreach item $items {
        foreach key {name status} {
            if {![dict exists $item $key]} {
                error "a fault item has no $key"
            }
        }
        lappend result [dict get $item name] [dict get $item status]
    }
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        fail "usage: tclsh .ci/fault_times.tcl RUN_FOLDER"
    }
    set run [lindex $argv 0]
    set path [file join $run report.json]
    if {![file readable $path]} {
        fail "no report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {fault_items $text} items]} {
        fail "$path: $items"
    }
    foreach {name status} $items {
        if {[catch {fault_steps [file join $run faults $name]} steps]} {
            fail "fault $name: $steps"
        }
        puts "fault $name: $steps, $status"
    }
}

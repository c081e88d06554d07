# Fault build times of a sign-off run
package require Tcl 8.6
package require json

proc fail {text} {
    puts stderr "fault_times: $text"
    exit 1
}

# Build time of one fault from its folder
# signoff writes build.log.cmd as the build starts and build.log as it ends.
proc build_seconds {folder} {
    foreach name {build.log.cmd build.log} {
        if {![file exists [file join $folder $name]]} {
            error "no $name in $folder"
        }
    }
    set start [file mtime [file join $folder build.log.cmd]]
    set end [file mtime [file join $folder build.log]]
    if {$end < $start} {
        error "build.log in $folder is older than its command"
    }
    return [expr {$end - $start}]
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
        if {[catch {build_seconds [file join $run faults $name]} seconds]} {
            fail "fault $name: $seconds"
        }
        puts "fault $name: build took $seconds s, $status"
    }
}

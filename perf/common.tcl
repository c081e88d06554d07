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

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc elapsed {start} {
    set seconds [expr {[clock seconds] - $start}]
    return [format "%d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# Run a command in a folder, logging its output, then call back with its status
proc launch {folder command log callback} {
    set log_channel [open $log w]
    set here [pwd]
    cd $folder
    set failed [catch {open |[list {*}$command 2>@1] r} pipe]
    cd $here
    if {$failed} {
        puts $log_channel $pipe
        close $log_channel
        after idle [list {*}$callback "did not start"]
        return
    }
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $log_channel -translation binary
    chan event $pipe readable [list drain $pipe $log_channel $callback]
}

proc drain {pipe log_channel callback} {
    puts -nonewline $log_channel [read $pipe]
    if {![eof $pipe]} return
    chan event $pipe readable {}
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {
                puts $log_channel $message
                set status "failed: $message"
            }
        }
    }
    close $log_channel
    {*}$callback $status
}

# Failure text of a command that launch ran, empty when it exited 0
proc failure_text {program status} {
    if {$status eq "0"} {
        return {}
    }
    if {[string is integer -strict $status]} {
        return "$program exited $status"
    }
    return "$program $status"
}

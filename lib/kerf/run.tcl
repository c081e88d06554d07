# Batch runs of ngspice and other commands
package require Tcl 8.6
package provide kerf::run 1.0

namespace eval kerf::run {
    variable pending {}
    variable running 0
    variable results {}
    variable done 0

    # Marker file of a work folder that kerf created
    variable marker .kerf-work
}

# Run a command in a folder, logging its output, then call back with its status
# The child gets an open pipe as its stdin, held until it exits: with
# /dev/null as its stdin, a two-thread ngspice run took twice as long on
# one core.
proc kerf::run::launch {folder command log callback} {
    if {[lindex $command 0] eq "ngspice"} {
        single_thread $folder
    }
    set log_channel [open $log w]
    set here [pwd]
    cd $folder
    set failed [catch {open |[list {*}$command 2>@1] r+} pipe]
    cd $here
    if {$failed} {
        puts $log_channel $pipe
        close $log_channel
        after idle [list {*}$callback "did not start"]
        return
    }
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $log_channel -translation binary
    chan event $pipe readable [list [namespace current]::drain $pipe $log_channel $callback]
}

proc kerf::run::drain {pipe log_channel callback} {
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

    # Call back from the global namespace, where the caller named it
    uplevel #0 [list {*}$callback $status]
}

# Settings of every ngspice run
# The kit's own spinit sets the HSPICE compatibility mode, which the kit's
# models are written for, and signoff runs in it too; without it the same
# deck gave f0 0.04% and the OUT swing 0.3% apart at ss. ngspice starts two
# OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change
# that: on a two-core machine two runs then spin against each other.
proc kerf::run::settings {} {
    return "* kit compatibility mode, one thread a run\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# Write the settings into a run folder's .spiceinit
proc kerf::run::single_thread {folder} {
    spill [file join $folder .spiceinit] [settings]
}

# Failure text of a command that launch ran, empty when it exited 0
proc kerf::run::failure_text {program status} {
    if {$status eq "0"} {
        return {}
    }
    if {[string is integer -strict $status]} {
        return "$program exited $status"
    }
    return "$program $status"
}

# Run ngspice on several decks, at most jobs at a time
# Each task is {key folder deck}; the result maps each key to its exit status,
# and each run's output goes to run.log in its folder.
proc kerf::run::ngspice_batch {tasks jobs} {
    variable pending $tasks
    variable running 0
    variable results {}
    variable done 0
    if {![llength $tasks]} {
        return {}
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not on PATH"
    }
    while {$running < $jobs && [llength $pending]} {
        start_next
    }
    vwait [namespace current]::done
    return $results
}

proc kerf::run::start_next {} {
    variable pending
    variable running
    set pending [lassign $pending task]
    lassign $task key folder deck
    incr running
    launch $folder [list ngspice -b [file tail $deck]] [file join $folder run.log] \
        [list [namespace current]::finished $key]
}

proc kerf::run::finished {key status} {
    variable pending
    variable running
    variable results
    variable done
    incr running -1
    dict set results $key $status
    if {[llength $pending]} {
        start_next
    } elseif {$running == 0} {
        set done 1
    }
}

# Run ngspice on several decks, then read each run's log
# Each task is {key folder deck}; the result maps each key to its log text.
# Any run that did not exit 0 is an error that names its key and its log.
proc kerf::run::logs {tasks jobs} {
    set statuses [ngspice_batch $tasks $jobs]
    set logs {}
    foreach task $tasks {
        lassign $task key folder
        set log [file join $folder run.log]
        set failure [failure_text ngspice [dict get $statuses $key]]
        if {$failure ne {}} {
            error "$key: $failure (see $log)"
        }
        dict set logs $key [slurp $log]
    }
    return $logs
}

# Whether a line of ngspice's output reports an error
proc kerf::run::ngspice_error {line} {
    return [regexp {^\s*(Error|error)\M|Timestep too small|aborted} $line]
}

# Read a whole file
proc kerf::run::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc kerf::run::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Take a work folder for a command, emptied
# A folder is emptied only when it holds kerf's marker, so a folder that
# kerf did not create is never deleted. A new or empty folder gets the
# marker; any other folder is refused and left as it is.
proc kerf::run::claim {folder command} {
    variable marker
    set path [file join $folder $marker]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        error "work folder $folder is a file, not a folder"
    }
    set entries {}
    if {[file isdirectory $folder]} {
        foreach entry [glob -nocomplain -directory $folder * .*] {
            if {[file tail $entry] ni {. ..}} {
                lappend entries $entry
            }
        }
    }
    if {[llength $entries] && ![file isfile $path]} {
        error "work folder $folder holds [llength $entries] files or folders and no $marker marker, so kerf did not create it; give a new or empty folder"
    }
    foreach entry $entries {
        file delete -force $entry
    }
    file mkdir $folder
    spill $path "Work folder of kerf $command; kerf may empty it on its next run.\n"
    return $folder
}

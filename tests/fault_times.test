# Fault build times
source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join $root .ci fault_times.tcl]

# Run the script on a run folder, giving exit status and output
proc run_times {folder} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $folder 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# Make a run folder with a report and fault folders built over given seconds
proc run_folder {name report builds} {
    set folder [scratch $name]
    file copy [case $report] [file join $folder report.json]
    set start 1800000000
    dict for {fault seconds} $builds {
        set fault_folder [file join $folder faults $fault]
        file mkdir $fault_folder
        foreach {file offset} [list build.log.cmd 0 build.log $seconds] {
            set path [file join $fault_folder $file]
            close [open $path w]
            file mtime $path [expr {$start + $offset}]
        }
    }
    return $folder
}

test fault-times-two {each fault prints its build time and status, in report order} -body {
    puts "   running .ci/fault_times.tcl on a stand-in run"
    run_times [run_folder times-two fault_times_good.json {mobility_swap 54 second_fault 7}]
} -result {0 {fault mobility_swap: build took 54 s, pass
fault second_fault: build took 7 s, fail}}

test fault-times-missing-report {a run folder without a report fails} -body {
    run_times [scratch times-none]
} -match glob -result {1 {fault_times: no report at *report.json}}

test fault-times-garbled {a report that is not JSON fails} -body {
    run_times [run_folder times-garbled fault_times_garbled.json {}]
} -match glob -result {1 {fault_times: *report.json: report is not JSON}}

test fault-times-no-check {a report without a faults check fails} -body {
    run_times [run_folder times-no-check fault_times_no_faults.json {}]
} -match glob -result {1 {fault_times: *: report has no faults check}}

test fault-times-empty {a faults check without items fails} -body {
    run_times [run_folder times-empty fault_times_empty.json {}]
} -match glob -result {1 {fault_times: *: report lists no fault}}

test fault-times-no-name {a fault item without a name fails} -body {
    run_times [run_folder times-no-name fault_times_no_name.json {}]
} -match glob -result {1 {fault_times: *: a fault item has no name}}

test fault-times-no-build-log {a fault folder without its build log fails} -body {
    set folder [run_folder times-no-log fault_times_good.json {mobility_swap 54 second_fault 7}]
    file delete [file join $folder faults second_fault build.log]
    run_times $folder
} -match glob -result {1 {fault mobility_swap: build took 54 s, pass
fault_times: fault second_fault: no build.log in *second_fault}}

test fault-times-older-log {a build log older than its command fails} -body {
    run_times [run_folder times-older fault_times_good.json {mobility_swap -3 second_fault 7}]
} -match glob -result {1 {fault_times: fault mobility_swap: build.log in * is older than its command}}

# Make a fault folder whose steps ran over given seconds
proc fault_folder {run fault steps} {
    set folder [file join $run faults $fault]
    file mkdir $folder
    set start 1800000000
    dict for {step seconds} $steps {
        foreach {file offset} [list $step.log.cmd 0 $step.log $seconds] {
            set path [file join $folder $file]
            close [open $path w]
            file mtime $path [expr {$start + $offset}]
        }
    }
}

test fault-times-command {a fault with a command and no build prints the command's time} -body {
    set folder [run_folder times-command fault_times_good.json {second_fault 7}]
    fault_folder $folder mobility_swap {command 41}
    run_times $folder
} -result {0 {fault mobility_swap: command took 41 s, pass
fault second_fault: build took 7 s, fail}}

test fault-times-both {a fault with a build and a command prints both times} -body {
    set folder [run_folder times-both fault_times_good.json {second_fault 7}]
    fault_folder $folder mobility_swap {build 12 command 5}
    run_times $folder
} -result {0 {fault mobility_swap: build took 12 s, command took 5 s, pass
fault second_fault: build took 7 s, fail}}

test fault-times-no-step {a fault folder with neither a build nor a command fails} -body {
    set folder [run_folder times-no-step fault_times_good.json {second_fault 7}]
    file mkdir [file join $folder faults mobility_swap]
    run_times $folder
} -match glob -result {1 {fault_times: fault mobility_swap: no build.log.cmd or command.log.cmd in *mobility_swap}}

test fault-times-no-command-log {a command that never ended fails} -body {
    set folder [run_folder times-no-command-log fault_times_good.json {second_fault 7}]
    fault_folder $folder mobility_swap {command 5}
    file delete [file join $folder faults mobility_swap command.log]
    run_times $folder
} -match glob -result {1 {fault_times: fault mobility_swap: no command.log in *mobility_swap}}

cleanupTests

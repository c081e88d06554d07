# Test runner and its listed misses
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Write a test folder with the given files, then run the runner on it
proc run_runner {name files} {
    set directory [scratch runner-$name]
    dict for {file text} $files {
        kerf::run::spill [file join $directory $file] $text
    }
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] $directory 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

set passing "package require tcltest\nnamespace import ::tcltest::*\ntest good {passes} -body {expr 1} -result 1\ncleanupTests\n"
set failing "package require tcltest\nnamespace import ::tcltest::*\ntest bad {fails} -body {expr 1} -result 2\ncleanupTests\n"

test runner-listed-miss {a listed failure is a miss and the run passes} -body {
    run_runner listed [dict create a.test $passing b.test $failing misses "b.test bad the stand-in fails\n"]
} -result {0 {1 passed, 0 failed, 1 listed misses}}

test runner-unlisted {an unlisted failure fails the run} -body {
    run_runner unlisted [dict create a.test $passing b.test $failing misses "# none\n"]
} -result {1 {1 passed, 1 failed}}

test runner-other-file {a miss listed under another file does not cover the failure} -body {
    run_runner other [dict create a.test $passing b.test $failing misses "a.test bad listed under a\n"]
} -result {1 {1 passed, 1 failed}}

test runner-garbled {a garbled misses line stops the run} -body {
    lindex [run_runner garbled [dict create a.test $passing misses "b.test\n"]] 0
} -result 1

test runner-no-list {a missing misses file stops the run} -body {
    lindex [run_runner none [dict create a.test $passing]] 0
} -result 1

cleanupTests

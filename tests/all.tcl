# Test runner
set tests [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set tests [file normalize [lindex $argv 0]]
}
set passed 0
set failed 0
set skipped 0
set missed 0

# Read the listed misses: test file, test name, reason
# A listed test that fails is counted as a miss and does not fail the run.
set listed [dict create]
if {[catch {open [file join $tests misses] r} channel]} {
    puts "tests/misses: $channel"
    exit 1
}
set number 0
while {[gets $channel line] >= 0} {
    incr number
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line -> file name reason]} {
        puts "tests/misses line $number: unparsed '$line'"
        exit 1
    }
    dict set listed $file $name $reason
}
close $channel
set seen [dict create]

# Run each test file in its own tclsh and add up its summary line
foreach file [lsort [glob -directory $tests *.test]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set pipe [open [list | [info nameofexecutable] $file 2>@1] r]
    set counted 0
    set misses 0
    while {[gets $pipe line] >= 0} {
        if {[regexp {^==== (\S+) FAILED$} $line -> test] && [dict exists $listed $name $test]} {
            incr misses
            dict set seen $name $test 1
            puts "== listed miss $test: [dict get $listed $name $test]"
        }
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            incr skipped $skip
            incr failed [expr {$fail - $misses}]
            incr missed $misses
            set counted 1
        }
        puts $line
        flush stdout
    }

    # Count a file that died or never reported as one failure
    if {[catch {close $pipe} message] || !$counted} {
        puts "== $name did not finish: $message"
        incr failed
    }
}

# Name listed misses that passed or did not run
dict for {file names} $listed {
    dict for {test reason} $names {
        if {![dict exists $seen $file $test]} {
            puts "== listed miss $file $test did not fail in this run"
        }
    }
}

set summary "$passed passed, $failed failed"
if {$missed} {
    append summary ", $missed listed misses"
}
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]

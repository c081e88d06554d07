# Test runner
set tests [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# Run each test file in its own tclsh and add up its summary line
foreach file [lsort [glob -directory $tests *.test]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set pipe [open [list | [info nameofexecutable] $file 2>@1] r]
    set counted 0
    while {[gets $pipe line] >= 0} {
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            incr skipped $skip
            incr failed $fail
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

set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]

# Start spread runner on hand-written logs
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root perf start_spread.tcl]

# Figures of a hand-written log, rounded for comparison
proc log_figures {name} {
    set figures [start_spread::figures [slurp [case $name]]]
    return [lmap key {a_least a_greatest out_least latest spread} {
        format %.4f [dict get $figures $key]
    }]
}

# Figures at the rails, with the given ones changed
proc rail_figures {args} {
    return [dict merge [dict create a_least 1.8 a_greatest 1.8 out_least 1.8 out_greatest 1.8 \
        latest 220.0 spread 1.0] $args]
}

# Extremes first and last
test reduce-latest-first {latest from burst 1, spread from bursts 2 and 7} -body {
    log_figures start_spread_latest_first.txt
} -result {1.7712 1.8000 1.8000 240.0000 12.5000}

test reduce-latest-last {latest from burst 7, an early burst 1 kept out of the spread} -body {
    log_figures start_spread_latest_last.txt
} -result {1.5465 1.7999 1.7998 230.0000 29.0000}

test reduce-slow-second {slowest restart at burst 2 and fastest at burst 7} -body {
    log_figures start_spread_slow_second.txt
} -result {1.3010 1.7100 1.6599 226.0000 30.5000}

# Limits just inside and just past
test misses-past-every-limit {a run past the spread and both rail limits names all three} -body {
    start_spread::misses [start_spread::figures [slurp [case start_spread_slow_second.txt]]] 1.71
} -result {{spread over 30 ps} {a 409.0 mV off VDD} {OUT 50.1 mV off VDD}}

test misses-at-limits {spread 30 ps, latest 500 ps and a 49.9 mV under VDD miss nothing} -body {
    start_spread::misses [rail_figures spread 30.0 latest 500.0 a_least 1.7501] 1.8
} -result {}

test misses-spread-past {spread 30.1 ps misses} -body {
    start_spread::misses [rail_figures spread 30.1] 1.8
} -result {{spread over 30 ps}}

test misses-latest-past {latest 500.1 ps misses} -body {
    start_spread::misses [rail_figures latest 500.1] 1.8
} -result {{first crossing over 500 ps}}

test misses-a-low {a 50.1 mV under VDD misses} -body {
    start_spread::misses [rail_figures a_least 1.7499] 1.8
} -result {{a 50.1 mV off VDD}}

test misses-a-high {a 50.1 mV over VDD misses} -body {
    start_spread::misses [rail_figures a_greatest 1.8501] 1.8
} -result {{a 50.1 mV off VDD}}

# Garbled, missing and failed
test parse-garbled-delay {a delay that is no number is an error} -body {
    log_figures start_spread_garbled_delay.txt
} -returnCodes error -match glob -result {unparsed value 'nan' in line 'burst 4: *'}

test parse-cut-line {a cut burst line is an error} -body {
    log_figures start_spread_cut_line.txt
} -returnCodes error -result {unparsed burst line 'burst 5: out 1.8 V, a 1.78'}

test parse-missing-burst {six bursts instead of seven are an error} -body {
    log_figures start_spread_missing_burst.txt
} -returnCodes error -result {bursts 1, 2, 3, 4, 5, 6, expected 1 to 7 in order}

test parse-missing-spread {a log without the spread line is an error} -body {
    log_figures start_spread_missing_spread.txt
} -returnCodes error -result {expected one spread line, found 0}

test parse-missing-period {a log without the period line is an error} -body {
    log_figures start_spread_missing_period.txt
} -returnCodes error -result {expected one period line, found 0}

test parse-summary-mismatch {a deck spread that disagrees with the burst lines is an error} -body {
    log_figures start_spread_summary_mismatch.txt
} -returnCodes error -result {deck spread 13.5 ps, burst lines give 12.5 ps}

test parse-meas-failed {a failed meas is an error even with every line printed} -body {
    log_figures start_spread_meas_failed.txt
} -returnCodes error -result {ngspice reported 'Error: measure  fall  when(WHEN) : out of interval'}

test parse-interrupted {a run stopped by the step limit is an error} -body {
    log_figures start_spread_interrupted.txt
} -returnCodes error -result {ngspice reported 'tran simulation interrupted'}

test parse-empty {an empty log is an error} -body {
    start_spread::figures {}
} -returnCodes error -result {expected one period line, found 0}

cleanupTests

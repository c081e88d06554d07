# Tune and off benches on stand-in cells
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run a bench deck on a stand-in cell, giving its figures and its log
proc run_bench {bench cell {supply 1.8}} {
    set directory [scratch bench-$bench]
    set deck [file join $directory $bench.sp]
    set lines [split [slurp [file join $::root benches $bench.sp]] \n]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".param vdd=$supply"
    if {$cell ne {}} {
        puts $channel ".include [case $cell]"
    }
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel

    puts "   running $bench on [expr {$cell eq {} ? {no cell} : $cell}] at $supply V"
    lassign [ngspice_run $deck] failed log
    file delete -force $directory

    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $log]
}

# Compare to a part in a thousand
proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-3 * abs($expected)}]
}

# Highest and lowest frequency, in both orders
test tune-rising {f0 rising with VCTRL: highest at the top of the range} -body {
    lassign [run_bench tune ring_rising.sp] figures
    list [near [dict get $figures f0_max_ghz] 4.8] [near [dict get $figures f0_min_ghz] 3.0] \
        [near [dict get $figures tuning_ratio] 1.6]
} -result {1 1 1}

test tune-falling {f0 falling with VCTRL: highest at the bottom of the range} -body {
    lassign [run_bench tune ring_falling.sp] figures
    list [near [dict get $figures f0_max_ghz] 5.0] [near [dict get $figures f0_min_ghz] 3.2] \
        [near [dict get $figures tuning_ratio] 1.5625]
} -result {1 1 1}

# Swing floor and a point where the ring stops
test tune-stopped-point {a stopped point gives a swing near 0 V and keeps the other figures} -body {
    lassign [run_bench tune ring_stops.sp] figures log
    list [expr {[dict get $figures vpp_min_v] < 0.01}] [near [dict get $figures f0_max_ghz] 4.0] \
        [near [dict get $figures out_vpp_min_v] 1.0] [regexp {point vctrl 0.6 V stopped} $log]
} -result {1 1 1 1}

test tune-least-swing {the least swing is taken over the range} -body {
    lassign [run_bench tune ring_stops.sp] figures
    expr {[dict get $figures vpp_min_v] < 0.6}
} -result 1

# Crossing count just under and at seven rises
test tune-six-rises {six rising crossings give no frequency} -body {
    lassign [run_bench tune ring_six_rises.sp] figures
    list [dict exists $figures f0_max_ghz] [dict exists $figures tuning_ratio] \
        [near [dict get $figures vpp_min_v] 1.4]
} -result {0 0 1}

test tune-seven-rises {seven rising crossings give the frequency} -body {
    lassign [run_bench tune ring_seven_rises.sp] figures
    near [dict get $figures f0_max_ghz] 1.12
} -result 1

# Range steps at a supply that is no multiple of 0.3 V
test tune-steps-at-ss-supply {VCTRL reaches the supply in steps of at most 0.3 V} -body {
    lassign [run_bench tune ring_rising.sp 1.71] figures log
    set points [regexp -all -inline {point vctrl (\S+) V} $log]
    set values [lmap {match value} $points {set value}]
    set widest 0
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        set widest [expr {max($widest, $high - $low)}]
    }
    list [lindex $values 0] [lindex $values end] [expr {$widest <= 0.3 + 1e-9}]
} -result {0 1.71 1}

# Missing and broken cells
test tune-no-cell {no cell netlist gives no figures} -body {
    lassign [run_bench tune {}] figures
    dict keys $figures
} -result {}

test tune-garbled-cell {a broken cell netlist gives no figures} -body {
    lassign [run_bench tune garbled_cell.sp] figures
    dict keys $figures
} -result {}

# Off current, highest in both orders
test off-rising {supply current rising with VCTRL: highest at the top} -body {
    lassign [run_bench off off_rising.sp] figures
    near [dict get $figures supply_na] 50.0
} -result 1

test off-falling {supply current falling with VCTRL: highest at the bottom} -body {
    lassign [run_bench off off_falling.sp] figures
    near [dict get $figures supply_na] 50.0
} -result 1

# Level of a with EN low, largest drop from the supply in both orders
test off-a-drop-rising {a sagging further as VCTRL rises: largest drop at the top} -body {
    lassign [run_bench off off_rising.sp] figures
    near [dict get $figures a_drop_mv] 30.0
} -result 1

test off-a-drop-falling {a sagging less as VCTRL rises: largest drop at the bottom} -body {
    lassign [run_bench off off_falling.sp] figures
    near [dict get $figures a_drop_mv] 30.0
} -result 1

test off-a-floating {a held at 1.5 V gives a 300 mV drop from 1.8 V} -body {
    lassign [run_bench off off_floating_a.sp] figures
    near [dict get $figures a_drop_mv] 300.0
} -result 1

test off-a-drop-ss-supply {the drop is taken from the supply of the corner} -body {
    lassign [run_bench off off_floating_a.sp 1.71] figures
    near [dict get $figures a_drop_mv] 210.0
} -result 1

test off-no-cell {no cell netlist gives no off current} -body {
    lassign [run_bench off {}] figures
    dict keys $figures
} -result {}

test off-no-a {a cell without a node a gives no level of a} -body {
    lassign [run_bench off ring_rising.sp] figures
    dict exists $figures a_drop_mv
} -result 0

# Release edges from EN, which crosses mid-supply at 110 ps
proc release_times {log} {
    set times {}
    foreach {match vctrl first switch_p switch_n} [regexp -all -inline \
            {release at vctrl (\S+) V: first crossing (\S+) ns, en_dly_b (\S+) ns, en_dly (\S+) ns} $log] {
        lappend times [list $vctrl [near $first 0.29] [near $switch_p 0.39] [near $switch_n 0.49]]
    }
    return $times
}

test release-edges {first crossing and both release edges are timed from EN at both ends} -body {
    lassign [run_bench release release_edges.sp] figures log
    release_times $log
} -result {{0 1 1 1} {1.8 1 1 1}}

test release-no-cell {no cell netlist gives no release times} -body {
    lassign [run_bench release {}] figures log
    release_times $log
} -result {}

# Burst bench on stand-in blocks
# Count the burst lines, and whether OUT rests within 2 mV of 1.8 V before each
proc out_levels {log} {
    set levels [regexp -all -inline -line {^burst \d at vctrl \S+ V: out (\S+) V before enable} $log]
    set resting 1
    foreach {line level} $levels {
        if {abs($level - 1.8) > 2e-3} {
            set resting 0
        }
    }
    return [list [expr {[llength $levels] / 2}] $resting]
}

test burst-both-ends {the latest delay and the spread are taken over both ends} -body {
    lassign [run_bench burst burst_delay.sp] figures log
    list [near [dict get $figures t_first_ns] 0.1941] \
        [expr {abs([dict get $figures start_spread_ps] - 124.8) < 1.0}] \
        [out_levels $log]
} -result {1 1 {14 1}}

test burst-energy {1 mA from 1.8 V over the 4 ns from one enable edge to the next is 7.2 pJ} -body {
    lassign [run_bench burst burst_load.sp] figures
    list [near [dict get $figures energy_pj] 7.2] [expr {abs([dict get $figures t_first_ns] - 0.100) < 0.001}] \
        [expr {[dict get $figures start_spread_ps] < 0.5}]
} -result {1 1 1}

test burst-no-cell {no cell netlist gives no burst figures} -body {
    lassign [run_bench burst {}] figures
    dict keys $figures
} -result {}

# Burst bench on rings and outputs that do not toggle enough
# Count the lines of first falls and periods not found, and the ngspice error lines
proc not_found {log} {
    set errors 0
    foreach line [split $log \n] {
        incr errors [kerf::run::ngspice_error $line]
    }
    list [regexp -all -line {^burst \d at vctrl \S+ V: out \S+ V before enable, first fall not found$} $log] \
        [regexp -all -line {^period not found at vctrl \S+ V: } $log] $errors
}

test burst-out-stuck {an OUT that never crosses mid-supply prints no start figures and no error} -body {
    lassign [run_bench burst burst_out_stuck.sp] figures log
    list [not_found $log] [dict exists $figures t_first_ns] [dict exists $figures start_spread_ps] \
        [dict exists $figures energy_pj] [regexp -line {^period 250 ps at vctrl 0 V$} $log]
} -result {{14 0 0} 0 0 1 1}

test burst-ring-stopped {a ring that never toggles gives no period and no start figures} -body {
    lassign [run_bench burst burst_ring_stopped.sp] figures log
    list [not_found $log] [dict exists $figures t_first_ns] [dict exists $figures start_spread_ps] \
        [dict exists $figures energy_pj] [regexp -line {^spread } $log]
} -result {{0 2 0} 0 0 1 0}

# Period count just under and at seven rises in the 4 ns run
test burst-six-rises {six rising crossings give no period and no start figures} -body {
    lassign [run_bench burst burst_ring_six.sp] figures log
    list [not_found $log] [regexp -line {^period not found at vctrl 0 V: 6 rising crossings} $log] \
        [dict exists $figures t_first_ns] [dict exists $figures start_spread_ps]
} -result {{0 2 0} 1 0 0}

test burst-seven-rises {seven rising crossings give the period and the start figures} -body {
    lassign [run_bench burst burst_ring_seven.sp] figures log
    list [not_found $log] [regexp -line {^period 588.2\d* ps at vctrl 0 V$} $log] \
        [expr {abs([dict get $figures t_first_ns] - 0.100) < 0.001}] [expr {[dict get $figures start_spread_ps] < 0.5}]
} -result {{0 0 0} 1 1 1}

# Mismatch bench, named by the end of the range and not by the faster ring
test mc-rising {f0 rising with VCTRL: the 0 V figure is the lower} -body {
    lassign [run_bench mc ring_rising.sp] figures
    list [near [dict get $figures f0_fast_ghz] 3.0] [near [dict get $figures f0_slow_ghz] 4.8]
} -result {1 1}

test mc-falling {f0 falling with VCTRL: the 0 V figure is the higher} -body {
    lassign [run_bench mc ring_falling.sp] figures
    list [near [dict get $figures f0_fast_ghz] 5.0] [near [dict get $figures f0_slow_ghz] 3.2]
} -result {1 1}

test mc-too-few-rises {a ring with too few rises in the run gives no frequency} -body {
    lassign [run_bench mc ring_six_rises.sp] figures log
    lmap name {f0_fast_ghz f0_slow_ghz} {
        expr {[dict exists $figures $name] && [string is double -strict [dict get $figures $name]]}
    }
} -result {0 0}

test mc-too-few-rises-said {a ring with too few rises is said in the log, with no ngspice error} -body {
    lassign [run_bench mc ring_six_rises.sp] figures log
    list [regexp -all -line {^f0 not found at vctrl \S+ V: 3 rising crossings of ring in 3 ns, 7 needed$} $log] \
        [lindex [not_found $log] 2]
} -result {2 0}

# VCTRL pin bench on a stand-in pin
test vctrl-pin {2 nA per volt and 2 fC a burst give 3.6 nA and a 2 mV kick} -body {
    lassign [run_bench vctrl vctrl_pin.sp] figures log
    list [near [dict get $figures pin_na] 3.6] [expr {abs([dict get $figures kick_mv] - 2.0) < 0.01}] \
        [regexp -all {burst \d from vctrl} $log]
} -result {1 1 9}

test vctrl-no-cell {no cell netlist gives no pin figures} -body {
    lassign [run_bench vctrl {}] figures
    dict keys $figures
} -result {}

cleanupTests

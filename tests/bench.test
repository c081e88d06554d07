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

cleanupTests

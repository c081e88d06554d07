# Delay equations against hand figures and ngspice
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::characterise
package require kerf::equations

set limits [file join $root signoff uwb_ring.limits.toml]

# Make an empty scratch directory under build/tests-sizing/
proc sizing_scratch {name} {
    set directory [file join $::root build tests-sizing $name-[pid]]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# Run one ngspice deck in its own folder, giving the log
# ngspice can exit 0 after a failed analysis, so its error lines fail the run too.
proc run_ngspice {directory name text} {
    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    lassign [ngspice_run $deck] failed log
    set channel [open [file join $directory $name.log] w]
    puts $channel $log
    close $channel
    if {$failed || [regexp -line {^.*(\mError\M|\maborted\M|[Tt]imestep too small).*$} $log line]} {
        error "ngspice failed on $deck, log in $directory"
    }
    return $log
}

# Read one figure from a log line of the form 'KEY VALUE'
proc logged {log key} {
    if {![regexp -line "^$key (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "no number for '$key' in the ngspice log"
    }
    return $value
}

# Give a number to four places, so a test reads as a hand figure
proc four {value} {
    return [format %.4g $value]
}

# Ratio of two positive values, the larger over the smaller
proc spread {first second} {
    return [expr {max($first / $second, $second / $first)}]
}

set work [sizing_scratch equations]

# Hand figures
test equations-tp {tp is C Vdd over twice the current} -body {
    four [kerf::equations::tp 20e-15 1.8 100e-6]
} -result 1.8e-10

test equations-tp-half-swing {halving the swing halves tp, so a factor of 2 on the swing shows} -body {
    list [four [kerf::equations::tp 20e-15 0.9 100e-6]] [four [kerf::equations::tp 40e-15 0.9 100e-6]]
} -result {9e-11 1.8e-10}

test equations-tp-zero-current {a stage with no current is refused} -body {
    kerf::equations::tp 20e-15 1.8 0.0
} -returnCodes error -result {stage current 0.0 A is not positive}

test equations-tp-negative-current {a stage with negative current is refused} -body {
    kerf::equations::tp 20e-15 1.8 -1e-6
} -returnCodes error -result {stage current -1e-6 A is not positive}

test equations-period-mean {the period is 6 times the mean of unequal stage delays, not their sum} -body {
    four [kerf::equations::period {10e-12 20e-12 30e-12}]
} -result 1.2e-10

test equations-period-one-stage {one stage of 25 ps gives a period of 150 ps} -body {
    four [kerf::equations::period {25e-12}]
} -result 1.5e-10

test equations-period-empty {a ring with no stage delays is refused} -body {
    kerf::equations::period {}
} -returnCodes error -result {domain error: argument not in valid range}

test equations-miller-unity {gain 1 doubles the gate-drain part} -body {
    four [kerf::equations::miller 1e-15 0.2e-15 1.0]
} -result 1.4e-15

test equations-miller-inverting {an inverting gain of 3 counts by its magnitude} -body {
    four [kerf::equations::miller 1e-15 0.2e-15 -3.0]
} -result 1.8e-15

test equations-series {two equal devices in series give half the width, 1 and 3 um give 0.75 um} -body {
    list [four [kerf::equations::series {2.0 2.0}]] [four [kerf::equations::series {1.0 3.0}]] \
        [four [kerf::equations::series {4.0}]]
} -result {1 0.75 4}

set mobilities {nfet {0.15 {mu 60.0}} pfet {0.15 {mu 20.0} 0.18 {mu 25.0}}}

test equations-width-ratio {Wp/Wn is mu_n over mu_p at equal lengths} -body {
    four [kerf::equations::width_ratio $mobilities 0.15 0.15]
} -result 3

test equations-width-ratio-longer-pmos {a longer PMOS is widened by its length ratio} -body {
    four [kerf::equations::width_ratio $mobilities 0.15 0.18]
} -result 2.88

test equations-width-ratio-missing-length {a length with no figures is refused} -body {
    kerf::equations::width_ratio $mobilities 0.18 0.15
} -returnCodes error -result {no characterised mu for nfet at L = 0.18 um}

# Characterised corners
test equations-characterise {kerf characterise at tt and ss writes both caches} -body {
    puts "   running kerf characterise --corner {tt ss} (two ngspice runs)"
    lassign [run_kerf characterise --corner {tt ss} --dir $work --jobs 2] status output errors
    if {$status != 0} {
        error "kerf characterise exited $status: $errors"
    }
    set corners [kerf::corners::read $limits]
    foreach name {tt ss} {
        set ::char($name) [dict get [kerf::characterise::load [file join $work $name.tcl] [dict get $corners $name]] devices]
    }
    lsort [array names ::char]
} -result {ss tt}

# One inverter at tt
# Wn = 2 um and Wp = 5 um at L = 0.15 um drive 20 fF. Wp/Wn = 2.5 is under the
# nfet over pfet ieff ratio, so the rise is the slower edge.
set inverter {
    ports {VDD VSS in out}
    devices {
        p {kind pfet d out g in s VDD b VDD}
        n {kind nfet d out g in s VSS b VSS}
    }
}
set inverter_sizes {kit sky130A variant {} devices {p {w 5.0 l 0.15 nf 1} n {w 2.0 l 0.15 nf 1}}}
set inverter_stage {in in up p down n}

test equations-inverter-drive-ratio {Wp/Wn of the inverter is under the drive ratio at tt} -body {
    set ratio [expr {[dict get $::char(tt) nfet 0.15 ieff] / [dict get $::char(tt) pfet 0.15 ieff]}]
    expr {5.0 / 2.0 < $ratio}
} -result 1

test equations-inverter-hand {the equations give the hand tpHL and tpLH within 5%, tpLH the longer} -body {
    set nfet [dict get $::char(tt) nfet 0.15]
    set pfet [dict get $::char(tt) pfet 0.15]

    # Hand figures
    set load [expr {20e-15 + 2.0 * [dict get $nfet cd] + 5.0 * [dict get $pfet cd]}]
    set ::hand(fall) [expr {$load * 1.8 / (2.0 * [dict get $nfet ieff] * 2.0)}]
    set ::hand(rise) [expr {$load * 1.8 / (2.0 * [dict get $pfet ieff] * 5.0)}]

    # Equation figures
    set capacitance [kerf::equations::node_capacitance $::char(tt) $::inverter $::inverter_sizes out {} 0 20e-15]
    set drive [kerf::equations::drive $::char(tt) $::inverter $::inverter_sizes $::inverter_stage 1.8]
    set equation(fall) [kerf::equations::tp $capacitance 1.8 [dict get $drive fall]]
    set equation(rise) [kerf::equations::tp $capacitance 1.8 [dict get $drive rise]]

    set result {}
    foreach edge {fall rise} {
        puts [format "   %s: %.2f ps by hand, %.2f ps from the equations" $edge [expr {$::hand($edge) * 1e12}] [expr {$equation($edge) * 1e12}]]
        lappend result [expr {[spread $::hand($edge) $equation($edge)] < 1.05}]
    }
    lappend result [expr {$::hand(rise) > $::hand(fall)}] [expr {$equation(rise) > $equation(fall)}]
} -result {1 1 1 1}

test equations-inverter-ngspice {ngspice gives tpHL and tpLH within a factor of 1.6 of the hand figures, tpLH the longer} -body {
    set library [file join [kit_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no kit models at $library"
    }
    set geometry [kerf::characterise::geometry]
    set text "* inverter delay at tt 27 C\n"
    append text ".lib $library tt\n.temp 27\n"
    append text "Vsupply supply 0 1.8\n"
    append text "Vin in 0 pwl(0 0 200p 0 220p 1.8 1000p 1.8 1020p 0)\n"
    append text "Xp out in supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 $geometry\n"
    append text "Xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 $geometry\n"
    append text "Cload out 0 20f\n"
    append text ".control\ntran 0.2p 1.6n\n"
    append text "meas tran falling trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1\n"
    append text "meas tran rising trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1\n"
    append text "echo \"delay fall \$&falling\"\necho \"delay rise \$&rising\"\n.endc\n.end\n"
    puts "   running ngspice transient of the inverter"
    set log [run_ngspice $work inverter $text]
    set simulated(fall) [logged $log "delay fall"]
    set simulated(rise) [logged $log "delay rise"]
    set result {}
    foreach edge {fall rise} {
        puts [format "   %s: %.2f ps by hand, %.2f ps in ngspice" $edge [expr {$::hand($edge) * 1e12}] [expr {$simulated($edge) * 1e12}]]
        set ratio [spread $::hand($edge) $simulated($edge)]
        if {$ratio < 1.6} {
            lappend result "$edge within 1.6"
        } else {
            lappend result [format "%s: %.1f ps by hand, %.1f ps simulated" $edge [expr {$::hand($edge) * 1e12}] [expr {$simulated($edge) * 1e12}]]
        }
    }
    lappend result [expr {$simulated(rise) > $simulated(fall)}]
} -result {{fall within 1.6} {rise within 1.6} 1}

# Ring of the committed sizes at ss
set topology [kerf::sizes::topology [file join $root variants inverter_pmos.tcl]]
set committed [kerf::sizes::read [file join $root designs uwb_ring.sizes] $topology]

test equations-ring-ends {at ss the feedback end is faster and swings less than the other end} -body {
    set low [kerf::equations::ring $::char(ss) $topology $committed 1.71 low]
    set high [kerf::equations::ring $::char(ss) $topology $committed 1.71 high]
    list [dict get $low stopped] [dict get $high stopped] \
        [expr {[dict get $low f] > [dict get $high f]}] \
        [expr {[dict get $low swings ring] < [dict get $high swings ring]}] \
        [four [dict get $high swings ring]]
} -result {0 0 1 1 1.71}

test equations-ring-period {the ring's frequency is one over 6 times its mean stage delay} -body {
    set high [kerf::equations::ring $::char(ss) $topology $committed 1.71 high]
    set delays [dict get $high delays]
    set mean [expr {([lindex $delays 0] + [lindex $delays 1] + [lindex $delays 2]) / 3.0}]
    list [llength $delays] [four [expr {[dict get $high f] * 6.0 * $mean}]]
} -result {3 1}

test equations-ring-stopped {a ring with a huge feedback path stops at the feedback end} -body {
    set sizes $committed
    foreach name {fb1 fb2 fb3 sw1_p sw2_p sw3_p} {
        dict set sizes devices $name w 500.0
    }
    set low [kerf::equations::ring $::char(ss) $topology $sizes 1.71 low]
    list [dict get $low stopped] [dict get $low f]
} -result {1 0.0}

test equations-ring-unknown-end {an end other than low, high or off is refused} -body {
    kerf::equations::ring $::char(ss) $topology $committed 1.71 middle
} -returnCodes error -result {tuning end 'middle' is neither low, high nor off}

# Keep the scratch directory when a case failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}
cleanupTests

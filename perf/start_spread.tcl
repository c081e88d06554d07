# uwb_ring start spread runner
package require Tcl 8.6

namespace eval start_spread {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh perf/start_spread.tcl ?-corners {tt ss}? ?-ends {0 vdd}? ?-netlist build/netlist/uwb_ring.spice? ?-jobs 2?"

    # Corners of the start-up rows
    variable corners {
        tt {section tt temp 27 vdd 1.80}
        ss {section ss temp 85 vdd 1.71}
    }
    variable circuits {netlist reset_open}
    variable open_net reset_drain_open

    # Limits of the start-up rows and of the off state
    variable spread_limit 30.0
    variable latest_limit 500.0
    variable rail_limit 0.050

    # Largest difference between the deck's own summary and the burst lines, in ps
    variable agreement 0.01

    variable number_pattern {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Share the helpers of the perf scripts, which name paths from the global root
set ::root $start_spread::root
source [file join $::root perf common.tcl]

# Combined model library of the kit, with the Makefile default when PDK_ROOT is unset
proc start_spread::kit_library {} {
    variable root
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {}} {
        set kit $::env(PDK_ROOT)
    } elseif {![regexp -line {^PDK_ROOT \?= (\S+)$} [slurp [file join $root Makefile]] -> kit]} {
        error "PDK_ROOT is unset and the Makefile gives no default"
    }
    set library [file join $kit sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no kit models at $library"
    }
    return $library
}

# Move the drain of Xreset from a to a net of its own, leaving every other line as it is
proc start_spread::open_reset_drain {text} {
    variable open_net
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^[Xx][Rr][Ee][Ss][Ee][Tt]\s}]
    if {[llength $found] != 1} {
        error "expected one Xreset instance line, found [llength $found]"
    }
    if {[regexp -nocase "\\m$open_net\\M" $text]} {
        error "net $open_net is in the netlist already"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    if {![regexp {^(\S+\s+)(\S+)(\s.*)$} $line -> head drain tail] || [string tolower $drain] ne "a"} {
        error "Xreset drain is not on net a: '$line'"
    }
    lset lines $index $head$open_net$tail
    return [join $lines \n]
}

# Write a run deck: title, models, corner, the cell, then the bench with VCTRL set
proc start_spread::write_deck {path bench cell corner vctrl} {
    variable corners
    set lines [split [slurp $bench] \n]
    set body [join [lrange $lines 1 end] \n]
    if {[regsub -all -line {^\.param vc=\S+$} $body ".param vc=$vctrl" body] != 1} {
        error "[relative $bench] has no single '.param vc=' line"
    }
    set settings [dict get $corners $corner]
    set text [lindex $lines 0]\n
    append text ".lib [kit_library] [dict get $settings section]\n"
    append text ".option seed=1\n"
    append text ".temp [dict get $settings temp]\n"
    append text ".param vdd=[dict get $settings vdd]\n"
    append text ".include $cell\n"
    append text $body
    spill $path $text
}

# Check that a field of a line is a number
proc start_spread::number {value line} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "unparsed value '$value' in line '$line'"
    }
    return $value
}

# Period, burst lines and summary of a run log
# A simulator error, a cut or garbled line, or a burst missing or repeated is an error.
proc start_spread::parse {log} {
    set lines [split [string map {\r {}} $log] \n]
    foreach line $lines {
        if {[regexp {\mError\M|\maborted\M|[Tt]imestep too small|\minterrupted\M} $line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }

    set periods {}
    set summaries {}
    set bursts {}
    foreach line $lines {
        if {[string match "period *" $line]} {
            if {![regexp {^period (\S+) ps at vctrl (\S+) V$} $line -> period vctrl]} {
                error "unparsed period line '$line'"
            }
            lappend periods [list [number $period $line] [number $vctrl $line]]
        } elseif {[string match "burst *" $line]} {
            if {![regexp {^burst (\d+): out (\S+) V, a (\S+) V before enable, first fall (\S+) ps$} \
                    $line -> index out a delay]} {
                error "unparsed burst line '$line'"
            }
            lappend bursts [dict create number $index out [number $out $line] \
                a [number $a $line] delay [number $delay $line]]
        } elseif {[string match "spread *" $line]} {
            if {![regexp {^spread (\S+) ps over bursts 2 to 7, latest (\S+) ps at vctrl (\S+) V$} \
                    $line -> spread latest vctrl]} {
                error "unparsed spread line '$line'"
            }
            lappend summaries [list [number $spread $line] [number $latest $line] [number $vctrl $line]]
        }
    }

    if {[llength $periods] != 1} {
        error "expected one period line, found [llength $periods]"
    }
    if {[llength $summaries] != 1} {
        error "expected one spread line, found [llength $summaries]"
    }
    set numbers [lmap burst $bursts {dict get $burst number}]
    if {$numbers ne {1 2 3 4 5 6 7}} {
        error "bursts [join $numbers {, }], expected 1 to 7 in order"
    }
    lassign [lindex $periods 0] period vctrl
    lassign [lindex $summaries 0] spread latest summary_vctrl
    if {$summary_vctrl != $vctrl} {
        error "period line at vctrl $vctrl V, spread line at vctrl $summary_vctrl V"
    }
    return [dict create period $period vctrl $vctrl bursts $bursts spread $spread latest $latest]
}

# Levels before enable over every burst, latest delay over every burst, spread over bursts 2 to 7
proc start_spread::reduce {bursts} {
    set delays {}
    set stopped {}
    foreach burst $bursts {
        lappend delays [dict get $burst delay]
        if {[dict get $burst number] > 1} {
            lappend stopped [dict get $burst delay]
        }
    }
    if {![llength $stopped]} {
        error "no burst after a stop"
    }
    set levels [lmap burst $bursts {dict get $burst a}]
    set outs [lmap burst $bursts {dict get $burst out}]
    return [dict create \
        a_least [tcl::mathfunc::min {*}$levels] a_greatest [tcl::mathfunc::max {*}$levels] \
        out_least [tcl::mathfunc::min {*}$outs] out_greatest [tcl::mathfunc::max {*}$outs] \
        latest [tcl::mathfunc::max {*}$delays] \
        spread [expr {[tcl::mathfunc::max {*}$stopped] - [tcl::mathfunc::min {*}$stopped]}]]
}

# Figures of a run log, with the deck's own spread and latest checked against the burst lines
proc start_spread::figures {log} {
    variable agreement
    set parsed [parse $log]
    set figures [reduce [dict get $parsed bursts]]
    foreach name {spread latest} {
        set own [dict get $parsed $name]
        set reduced [dict get $figures $name]
        if {abs($own - $reduced) > $agreement} {
            error "deck $name $own ps, burst lines give $reduced ps"
        }
    }
    return [dict merge $figures [dict create period [dict get $parsed period] vctrl [dict get $parsed vctrl]]]
}

# Limits missed by the figures of one run at a supply
proc start_spread::misses {figures vdd} {
    variable spread_limit
    variable latest_limit
    variable rail_limit
    set misses {}
    if {[dict get $figures spread] > $spread_limit} {
        lappend misses [format "spread over %g ps" $spread_limit]
    }
    if {[dict get $figures latest] > $latest_limit} {
        lappend misses [format "first crossing over %g ps" $latest_limit]
    }
    foreach node {a out} {
        set distance [expr {max(abs([dict get $figures ${node}_least] - $vdd), \
            abs([dict get $figures ${node}_greatest] - $vdd))}]
        if {$distance > $rail_limit} {
            lappend misses [format "%s %.1f mV off VDD" [expr {$node eq "out" ? "OUT" : $node}] [expr {$distance * 1e3}]]
        }
    }
    return $misses
}

# Read the arguments into a dict of options, or exit with the usage
proc start_spread::options {arguments} {
    variable root
    variable usage
    variable corners
    set options [dict create corners {tt ss} ends {0 vdd} \
        netlist [file join $root build netlist uwb_ring.spice] jobs 2]
    if {[llength $arguments] % 2} {
        puts stderr $usage
        exit 1
    }
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {![string match -* $key] || ![dict exists $options $name]} {
            puts stderr $usage
            exit 1
        }
        dict set options $name $value
    }
    foreach corner [dict get $options corners] {
        if {![dict exists $corners $corner]} {
            puts stderr "start_spread: corner $corner is not one of [join [dict keys $corners] {, }]"
            exit 1
        }
    }
    foreach end [dict get $options ends] {
        if {$end ni {0 vdd}} {
            puts stderr "start_spread: VCTRL end $end is not 0 or vdd"
            exit 1
        }
    }
    if {[dict get $options jobs] ni {1 2}} {
        puts stderr "start_spread: at most two ngspice runs at once"
        exit 1
    }
    dict set options netlist [file normalize [dict get $options netlist]]
    return $options
}

# Start queued runs up to the job count
proc start_spread::start_runs {} {
    variable queue
    variable running
    variable jobs
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue run]
        incr running
        launch $run
    }
    if {!$running && ![llength $queue]} {
        set ::start_spread::finished 1
    }
}

# Start one ngspice run in its own folder, its output going to its log
proc start_spread::launch {run} {
    variable runs
    set deck [dict get $runs $run deck]
    dict set runs $run start [clock milliseconds]
    say "$run start"
    ::launch [file dirname $deck] [list ngspice -b $deck] [dict get $runs $run log] \
        [list apply {{run status} {start_spread::finish $run [failure_text ngspice $status]}} $run]
}

# Take the figures of a finished run, or its failure
proc start_spread::finish {run status} {
    variable runs
    variable running
    set log [dict get $runs $run log]
    set seconds [expr {([clock milliseconds] - [dict get $runs $run start]) / 1000.0}]
    dict set runs $run seconds $seconds
    if {$status ne {}} {
        dict set runs $run failure "$status, log [relative $log]"
    } elseif {[catch {figures [slurp $log]} result]} {
        dict set runs $run failure "$result, log [relative $log]"
    } else {
        dict set runs $run figures $result
    }
    say [format "%s %s in %.1f s" $run [expr {[dict exists $runs $run failure] ? "failed" : "done"}] $seconds]
    incr running -1
    start_runs
}

# Run every corner, VCTRL end and circuit, then print the table
proc start_spread::main {arguments} {
    variable root
    variable corners
    variable circuits
    variable runs
    variable queue
    variable running
    variable jobs

    set options [options $arguments]
    set jobs [dict get $options jobs]
    set netlist [dict get $options netlist]
    set bench [file join $root perf start_spread.sp]

    # Make a folder for this invocation under build/start_spread
    set folder [file join $root build start_spread [clock format [clock seconds] -format %Y%m%d-%H%M%S]-[pid]]
    file mkdir $folder

    # Copy the cell first, because make netlist can rewrite it during the runs
    if {![file isfile $netlist]} {
        puts stderr "start_spread: no cell netlist at [relative $netlist], run make netlist first"
        exit 1
    }
    set cells [dict create netlist [file join $folder netlist.spice] reset_open [file join $folder reset_open.spice]]
    file copy $netlist [dict get $cells netlist]
    if {[catch {
        spill [dict get $cells reset_open] [open_reset_drain [slurp [dict get $cells netlist]]]
        kit_library
    } message]} {
        puts stderr "start_spread: $message"
        exit 1
    }

    # Write the run decks
    set runs [dict create]
    set queue {}
    foreach corner [dict get $options corners] {
        set vdd [dict get $corners $corner vdd]
        foreach end [dict get $options ends] {
            set vctrl [expr {$end eq "vdd" ? $vdd : 0}]
            foreach circuit $circuits {
                set run $corner-vctrl$end-$circuit
                set directory [file join $folder $run]
                file mkdir $directory
                set deck [file join $directory start_spread.sp]
                write_deck $deck $bench [dict get $cells $circuit] $corner $vctrl
                dict set runs $run [dict create corner $corner vdd $vdd vctrl $vctrl circuit $circuit \
                    deck $deck log [file join $directory start_spread.log]]
                lappend queue $run
            }
        }
    }

    # Stop on an error inside a callback, which would otherwise leave vwait waiting
    interp bgerror {} {apply {{message options} {
        puts stderr "start_spread: [dict get $options -errorinfo]"
        exit 1
    }}}

    # Run them, at most two at once
    set running 0
    set begin [clock milliseconds]
    say "start_spread: [llength $queue] runs of [relative $netlist], $jobs at once, folder [relative $folder]"
    after idle start_spread::start_runs
    vwait ::start_spread::finished
    set wall [expr {([clock milliseconds] - $begin) / 1000.0}]

    # Print the table
    set format "%-6s %-6s %-11s %9s %9s %9s %9s %9s %9s  %s"
    set lines [list [format $format corner "VCTRL" circuit "a least" "a most" "OUT least" "latest" "spread" "period" "limits missed"]]
    lappend lines [format $format {} "(V)" {} "(V)" "(V)" "(V)" "(ps)" "(ps)" "(ps)" {}]
    set failures 0
    dict for {run plan} $runs {
        set head [list [dict get $plan corner] [format %.2f [dict get $plan vctrl]] [dict get $plan circuit]]
        if {[dict exists $plan failure]} {
            incr failures
            lappend lines [format "%-6s %-6s %-11s failed: %s" {*}$head [dict get $plan failure]]
            continue
        }
        set figures [dict get $plan figures]
        set misses [misses $figures [dict get $plan vdd]]
        lappend lines [format $format {*}$head \
            [format %.4f [dict get $figures a_least]] [format %.4f [dict get $figures a_greatest]] \
            [format %.4f [dict get $figures out_least]] [format %.2f [dict get $figures latest]] \
            [format %.2f [dict get $figures spread]] [format %.2f [dict get $figures period]] \
            [expr {[llength $misses] ? [join $misses {, }] : "none"}]]
    }
    spill [file join $folder table.txt] [join $lines \n]\n
    puts ""
    puts [join $lines \n]
    puts ""
    say [format "start_spread: %d runs, %d failed, wall time %.1f s; table in %s" \
        [dict size $runs] $failures $wall [relative [file join $folder table.txt]]]
    exit [expr {$failures > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    start_spread::main $::argv
}

# Refinement on stand-ins, the check at every corner and the sizing result
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::characterise
package require kerf::size
package require kerf::check

set limits [file join $root signoff uwb_ring.limits.toml]
set corners [kerf::corners::read $limits]
set plain [kerf::sizes::topology [file join $root variants plain.tcl]]
set work [scratch refine]

# Characterisation of make characterise, as the sizing tests use it
set chars [kerf::characterise::figures $corners {tt ss ff sf fs} [file join $root build char]]

# Stand-in ring: the equations' figures with f0 times factor, or f0 at ss
# held at a fixed value when ss_f0 is given
proc model_figures {factor ss_f0 scale fraction needed} {
    lassign [kerf::size::predict $::plain $::chars $scale $fraction] widths figures
    set result {}
    dict for {corner ends} $needed {
        foreach end $ends {
            set values [dict get $figures $corner $end]
            dict set values f0 [expr {[dict get $values f0] * $factor}]
            if {$ss_f0 ne {} && $corner eq "ss"} {
                dict set values f0 $ss_f0
            }
            dict set result $corner $end $values
        }
    }
    return $result
}

proc model_evaluate {factor ss_f0 scale fraction label targets} {
    lappend ::calls $label
    set needed [kerf::size::needed $targets]
    set count 0
    dict for {corner ends} $needed {
        incr count [llength $ends]
    }
    return [list [model_figures $factor $ss_f0 $scale $fraction $needed] $count]
}

# Stand-in check: every corner and end, and the bench rows given
proc model_check {factor rows scale fraction label figures} {
    lappend ::calls $label
    set missing [kerf::check::missing $::corners $figures]
    set count 0
    dict for {corner ends} $missing {
        incr count [llength $ends]
    }
    return [dict create figures [model_figures $factor {} $scale $fraction $missing] rows $rows \
        transients $count runs 2]
}

# Run refine on plain from its equation design
proc model_refine {targets factor {ss_f0 {}} {check {}} {every {}}} {
    set ::calls {}
    set ::said {}
    lassign [kerf::size::design $::plain $::chars $targets] scale fraction notes
    set ::start $scale
    return [kerf::size::refine $::plain $::chars $targets $scale $fraction \
        [list model_evaluate $factor $ss_f0] {apply {{text} {lappend ::said $text}}} $check $every]
}

# Plain targets with f0_max at ss given
proc plain_targets {f0} {
    return [dict create f0_max [dict create ss $f0] vpp_floor {fs 0.93} out_swing {ff 0.81 fs 0.84}]
}

# Scale where the equations' f0 at ss times factor meets f0
proc scale_for {factor f0} {
    return [kerf::size::bisect [list apply {{factor f0 scale} {
        lassign [kerf::size::predict $::plain $::chars $scale 0.0] widths figures
        expr {[dict get $figures ss low f0] * $factor - $f0}
    }} $factor $f0] 0.5 30.0]
}

# Highest equation f0 at ss over the scales that the refinement may search
proc ceiling {} {
    set best 0.0
    for {set index 0} {$index <= 200} {incr index} {
        set scale [expr {0.5 * pow(60.0, $index / 200.0)}]
        lassign [kerf::size::predict $::plain $::chars $scale 0.0] widths figures
        set best [expr {max($best, [dict get $figures ss low f0])}]
    }
    return $best
}

# Correction of the equations
test refine-correction-factor {with f0 at 0.8 times the equations, the corrected steps land on the aim past the first band} -body {
    puts "   running refine on a stand-in ring 20% slower than its equations"
    set result [model_refine [plain_targets 3.0e9] 0.8]
    set chosen [lindex [dict get $result points] [dict get $result chosen]]
    set expected [scale_for 0.8 [expr {3.0e9 * 1.02}]]
    set slack [lindex [dict get $chosen slacks f0_max] 0]
    list [string match "*corrected*" [dict get $chosen step]] [expr {abs($slack - 0.02) < 0.001}] \
        [expr {abs([dict get $chosen scale] / $expected - 1.0) < 0.005}] \
        [expr {[dict get $chosen scale] > 1.25 * $::start}] [dict get $result misses]
} -result {1 1 1 1 {}}

test refine-correction-exact {with the equations exact, the corrected step lands on the aim in one step after a far-off one} -body {
    puts "   running refine on a stand-in ring equal to its equations"
    set result [model_refine [plain_targets 3.0e9] 1.0]
    set chosen [lindex [dict get $result points] [dict get $result chosen]]
    list [expr {abs([lindex [dict get $chosen slacks f0_max] 0] - 0.02) < 0.05}] [dict get $result misses] \
        [expr {[dict get $result transients] <= 40}]
} -result {1 {} 1}

# Out of reach
test refine-reach-ceiling {a target 1% over the highest f0 that the stand-in can reach is out of reach, with the ceiling} -body {
    puts "   running refine with f0_max at ss 1% over the stand-in's ceiling"
    set target [expr {[ceiling] * 1.01}]
    set result [model_refine [plain_targets $target] 1.0]
    set reach [dict get $result reach]
    list [llength $reach] [lindex $reach 0 0] [lindex $reach 0 1] \
        [string match "the equations corrected by the measured points * reach at most -*% of the target*" [lindex $reach 0 2]] \
        [lindex [dict get $result misses] 0 0]
} -result {1 f0_max ss 1 f0_max}

test refine-reach-stall {f0 that does not move with the scale is out of reach after one step} -body {
    puts "   running refine on a stand-in whose f0 at ss stays 10% short"
    set result [model_refine [plain_targets 4.0e9] 1.0 3.6e9]
    set reach [dict get $result reach]
    list [llength $reach] [string match "a step of scale from * moved its slack from -10.0% to -10.0%*" [lindex $reach 0 2]] \
        [expr {[llength $::calls] <= 4}]
} -result {1 1 1}

test refine-reach-inside {a target 5% under the stand-in's ceiling is not called out of reach} -body {
    puts "   running refine with f0_max at ss 5% under the stand-in's ceiling"
    set target [expr {[ceiling] * 0.95}]
    set result [model_refine [plain_targets $target] 1.0]
    dict get $result reach
} -result {}

# Check at every corner
test refine-check-adds-corner {a miss at sf, which the binding points lack, adds sf and the loop meets it} -body {
    puts "   running refine with a check that finds f0_max short at sf"
    set targets [plain_targets 3.0e9]
    set scale [scale_for 1.0 [expr {3.0e9 * 1.02}]]
    lassign [kerf::size::predict $plain $chars $scale 0.0] widths figures
    set every [dict create f0_max [dict create ss 3.0e9 sf [expr {[dict get $figures sf low f0] * 1.03}]] \
        vpp_floor {fs 0.93} out_swing {ff 0.81 fs 0.84}]
    set result [model_refine $targets 1.0 {} [list model_check 1.0 {}] $every]
    set chosen [lindex [dict get $result points] [dict get $result chosen]]
    set sf [expr {[dict get $chosen figures sf low f0] / [dict get $every f0_max sf] - 1.0}]
    list [llength [lsearch -all -glob $::said "check-1 at every corner: *; adding f0_max at sf to the binding points"]] \
        [dict exists $result targets f0_max sf] [expr {$sf >= 0.0}] [dict exists $chosen check] \
        [lsearch -inline -glob $::calls check-2] [dict get $result misses]
} -result {1 1 1 1 check-2 {}}

test refine-check-bench-miss {a burst energy 5% over its limit in the check is a miss of the written point} -body {
    puts "   running refine with a check whose burst energy misses"
    set targets [plain_targets 3.0e9]
    set result [model_refine $targets 1.0 {} [list model_check 1.0 {burst_energy {{tt -0.05 10.5}}}] $targets]
    list [dict get $result misses] [kerf::size::miss_line plain [dict get $result misses]]
} -result {{{burst_energy tt -0.05}} {plain misses burst_energy at tt by 5.0%}}

test refine-check-budget {the check's transients are kept within the budget of 40} -body {
    puts "   running refine with a check on a stand-in that can't meet f0_max"
    set targets [plain_targets 4.0e9]
    set result [model_refine $targets 1.0 3.6e9 [list model_check 1.0 {}] [plain_targets 4.0e9]]
    list [expr {[dict get $result transients] <= 40}] [lsearch -inline -glob $::calls check-1]
} -result {1 check-1}

# Worst of a checked point and the corners that a check adds
proc checked_point {entries} {
    set figures {}
    foreach corner {ss fs ff} {
        dict set figures $corner low [dict create f0 4.1e9 vpp 1.5 out 1.4]
    }
    return [dict create figures $figures slacks {} check [dict create start_repeat $entries]]
}

test refine-check-worst-both-orders {the worst corner of a bench row is taken, in both orders} -body {
    set every [plain_targets 4.0e9]
    list [dict get [kerf::size::check_slacks [checked_point {{ss -0.2 36.0} {ff 0.1 27.0}}] $every] start_repeat] \
        [dict get [kerf::size::check_slacks [checked_point {{ff 0.1 27.0} {ss -0.2 36.0}}] $every] start_repeat]
} -result {{-0.2 ss} {-0.2 ss}}

test refine-uncovered-edges {a row just under its target at a new corner is added, one just over is not} -body {
    set figures {}
    dict set figures ss low [dict create f0 4.0e9 vpp 1.5 out 1.4]
    dict set figures sf low [dict create f0 4.0e9 vpp 1.5 out 1.4]
    dict set figures tt low [dict create f0 4.0e9 vpp 1.5 out 1.4]
    set targets {f0_max {ss 3.9e9}}
    set every {f0_max {ss 3.9e9 sf 4.0001e9 tt 3.9999e9}}
    kerf::size::uncovered $figures $targets $every
} -result {f0_max sf}

# Summary line
test refine-miss-line-worst {the worst corner of a row is named, in both orders} -body {
    list [kerf::size::miss_line v {{f0_max ss -0.05} {f0_max sf -0.02}}] \
        [kerf::size::miss_line v {{f0_max sf -0.02} {f0_max ss -0.05}}]
} -result {{v misses f0_max at ss by 5.0%} {v misses f0_max at ss by 5.0%}}

test refine-miss-line-rows {two rows are named on one line, and a figure not found as all of it} -body {
    kerf::size::miss_line v {{tuning_ratio sf -0.011} {start_repeat ff -Inf}}
} -result {v misses tuning_ratio at sf by 1.1%, start_repeat at ff by all of it (not found)}

# Scale of the loss
test refine-scale-note-edges {a scale just inside half or twice the loss's scale gives no note, just outside gives one} -body {
    lmap scale {1.99 2.01 7.99 8.01} {expr {[kerf::size::scale_note 4.0 $scale] ne {}}}
} -result {1 0 0 1}

# Copy of the good loss case with its scale line replaced
proc loss_case {name line} {
    set path [file join $::work $name.tcl]
    set text [slurp [case loss_file_good.tcl]]
    if {[regsub -line {^scale 4.0$} $text $line text] != 1} {
        error "loss_file_good.tcl has no line 'scale 4.0'"
    }
    kerf::run::spill $path $text
    return $path
}

test refine-loss-no-scale {a loss file without its scale is refused} -body {
    kerf::size::read_loss [loss_case no_scale {}] {tt ss ff sf fs}
} -returnCodes error -match glob -result {extraction loss file */no_scale.tcl: no scale}

test refine-loss-bad-scale {a loss file whose scale is not a width is refused} -body {
    kerf::size::read_loss [loss_case bad_scale {scale -4.0}] {tt ss ff sf fs}
} -returnCodes error -match glob -result {extraction loss file */bad_scale.tcl: scale '-4.0' is not a width in um}

test refine-loss-garbled-scale {a loss file whose scale is a word is refused} -body {
    kerf::size::read_loss [loss_case word_scale {scale wide}] {tt ss ff sf fs}
} -returnCodes error -match glob -result {extraction loss file */word_scale.tcl: scale 'wide' is not a width in um}

# Feedback window
test refine-window-empty {edges that leave no fraction between them make an empty window} -body {
    list [kerf::size::empty {over 0.652} {under 0.523}] [kerf::size::empty 0.5 0.4] \
        [kerf::size::empty {over 0.4} 0.4] [kerf::size::empty 0.3 0.4] \
        [kerf::size::empty {under 0.279} {over 0.356}] [kerf::size::empty {over 0.3} {under 0.4}]
} -result {1 1 1 0 0 0}

# Bench rows of the check
set check_rows [kerf::check::rows $limits]

# Logs of every bench run of the check with the energy at tt given
proc check_logs {energy {extra {}}} {
    set logs {}
    dict for {key run} [kerf::datasheet::runs $::check_rows {}] {
        if {[dict get $run bench] eq "burst"} {
            set text "t_first_ns = 0.3\nstart_spread_ps = 12\nenergy_pj = [expr {[dict get $run corner] eq "tt" ? $energy : 8.0}]\n"
        } else {
            set text "supply_na = 20\n"
        }
        dict set logs $key "$text$extra"
    }
    return $logs
}

test refine-check-rows {the check runs the burst and off rows of the limits file at their corners} -body {
    lsort [dict keys [kerf::datasheet::runs $check_rows {}]]
} -result {{burst ff} {burst fs} {burst sf} {burst ss} {burst tt} {off ff 85C} {off tt}}

test refine-check-energy-edges {a burst energy of 10.01 pJ at tt misses its 10 pJ limit, 9.99 pJ meets it} -body {
    lmap energy {10.01 9.99} {
        lassign [kerf::check::judge $check_rows {} [check_logs $energy]] figures judged
        expr {[lindex [dict get $judged burst_energy] 0 1] < 0.0}
    }
} -result {1 0}

test refine-check-missing-figure {a burst log without its energy is refused} -body {
    set logs [check_logs 7.0]
    dict set logs {burst tt} "t_first_ns = 0.3\nstart_spread_ps = 12\n"
    kerf::check::judge $check_rows {} $logs
} -returnCodes error -result {row burst_energy: no energy_pj from run burst tt}

test refine-check-garbled-figure {a burst log with a figure that is not a number is refused} -body {
    set logs [check_logs 7.0]
    dict set logs {burst ss} "t_first_ns = 0.3\nstart_spread_ps = twelve\nenergy_pj = 8\n"
    kerf::check::judge $check_rows {} $logs
} -returnCodes error -result {burst ss: start_spread_ps = 'twelve' is not a number}

# Burst rows against the limits scaled by the extraction loss
# The good loss case has, at ss, a first crossing of 0.35 ns on the
# schematic against 0.49 ns extracted and a start spread of 20 against 22 ps,
# and at tt an energy of 7.8 against 6.9 pJ.
set loss [kerf::size::read_loss [case loss_file_good.tcl] {tt ss ff sf fs}]
set scaled_rows [kerf::check::scale $check_rows $loss]

# Burst rows of the check judged on logs with one burst run's text given
proc scaled_judge {run text {rows {}}} {
    if {$rows eq {}} {
        set rows $::scaled_rows
    }
    set logs [check_logs 7.0]
    dict set logs $run $text
    lindex [kerf::check::judge $rows {} $logs] 1
}

test refine-check-scaled-hand {the scaled limits against a hand calculation: 0.5 x 0.35 / 0.49 = 0.3571 ns at ss} -body {
    list [format %.4f [dict get $scaled_rows first_crossing limits ss]] \
        [format %.3f [dict get $scaled_rows start_repeat limits ss]] \
        [format %.3f [dict get $scaled_rows burst_energy limits tt]] \
        [dict keys [dict get $scaled_rows burst_energy limits]]
} -result {0.3571 27.273 11.304 tt}

test refine-check-off-unscaled {the off rows keep their limits, since the off current does not depend on the wiring} -body {
    list [dict exists $scaled_rows off_current_tt limits] [dict exists $scaled_rows off_current_ff_hot limits] \
        [lmap supply {100.1 99.9} {
            set logs [check_logs 7.0]
            dict set logs {off tt} "supply_na = $supply\n"
            lassign [lindex [dict get [lindex [kerf::check::judge $scaled_rows {} $logs] 1] off_current_tt] 0] where slack value limit unit
            list [format %.4f $slack] $value $limit $unit
        }]
} -result {0 0 {{-0.0010 100.1 100 nA} {0.0010 99.9 100 nA}}}

test refine-check-first-crossing-edges {a first crossing of 0.3572 ns at ss misses its scaled 0.3571 ns, 0.3571 ns meets it} -body {
    lmap first {0.3572 0.3571} {
        set judged [scaled_judge {burst ss} "t_first_ns = $first\nstart_spread_ps = 12\nenergy_pj = 8\n"]
        set entry [lsearch -exact -index 0 -inline [dict get $judged first_crossing] ss]
        list [expr {[lindex $entry 1] < 0.0}] [format %.4f [lindex $entry 3]]
    }
} -result {{1 0.3571} {0 0.3571}}

test refine-check-first-crossing-unscaled {a first crossing of 0.45 ns at ss, inside the 0.5 ns limit, misses the scaled one} -body {
    set judged [scaled_judge {burst ss} "t_first_ns = 0.45\nstart_spread_ps = 12\nenergy_pj = 8\n"]
    set entry [lsearch -exact -index 0 -inline [dict get $judged first_crossing] ss]
    expr {[lindex $entry 1] < 0.0}
} -result 1

test refine-check-spread-edges {a start spread of 27.28 ps at ss misses its scaled 27.27 ps, 27.27 ps meets it} -body {
    lmap spread {27.28 27.27} {
        set judged [scaled_judge {burst ss} "t_first_ns = 0.3\nstart_spread_ps = $spread\nenergy_pj = 8\n"]
        set entry [lsearch -exact -index 0 -inline [dict get $judged start_repeat] ss]
        expr {[lindex $entry 1] < 0.0}
    }
} -result {1 0}

test refine-check-energy-scaled-edges {a burst energy of 11.31 pJ at tt misses its scaled 11.30 pJ, 11.30 pJ meets it} -body {
    lmap energy {11.31 11.30} {
        lassign [kerf::check::judge $scaled_rows {} [check_logs $energy]] figures judged
        expr {[lindex [dict get $judged burst_energy] 0 1] < 0.0}
    }
} -result {1 0}

test refine-check-scaled-worst-both-orders {the worst corner is the one least inside its scaled limit, not the latest crossing, in both orders} -body {
    # 0.37 ns at ss is 3.6% over its 0.3571 ns, 0.40 ns at ff 3.3% inside its 0.4138 ns
    set result {}
    foreach order {{ss ff} {ff ss}} {
        set rows [dict create first_crossing [dict replace [dict get $scaled_rows first_crossing] corners $order]]
        set logs [check_logs 7.0]
        dict set logs {burst ss} "t_first_ns = 0.37\nstart_spread_ps = 12\nenergy_pj = 8\n"
        dict set logs {burst ff} "t_first_ns = 0.40\nstart_spread_ps = 12\nenergy_pj = 8\n"
        set judged [lindex [kerf::check::judge $rows {} $logs] 1]
        set point [dict create figures [dict get [checked_point {}] figures] slacks {} check $judged]
        set worst [dict get [kerf::size::check_slacks $point [plain_targets 4.0e9]] first_crossing]
        lappend result [lindex $worst 1] [format %.3f [lindex $worst 0]]
    }
    set result
} -result {ss -0.036 ss -0.036}

test refine-check-scale-missing {a burst row whose figure the loss lacks at a corner is refused} -body {
    kerf::check::scale $check_rows [dict unset loss corners ss burst t_first_ns]
} -returnCodes error -result {row first_crossing: the extraction loss has no burst t_first_ns at corner ss}

test refine-check-line-scaled {the check line gives a burst row's figure and its scaled limit} -body {
    set point [dict create scale 5.0 fraction 0.3 figures [dict get [checked_point {}] figures] slacks {} \
        check [dict create first_crossing {{tt 0.1 0.375 0.4167 ns} {ss -0.036 0.37 0.35714285714 ns}}]]
    kerf::size::check_line check-1 $point [plain_targets 4.0e9] {} 30 7
} -match glob -result {check-1 at every corner: scale 5.000 um, fraction 0.300; f0_max *, first_crossing -3.6% at ss (0.37 ns against 0.3571 ns); 30 transients and 7 bench runs so far}

test refine-miss-line-scaled {a missed burst row gives its figure and scaled limit, the worst corner in both orders} -body {
    set ss {first_crossing ss -0.036 0.37 0.35714285714 ns}
    set ff {first_crossing ff -0.01 0.418 0.4138 ns}
    list [kerf::size::miss_line v [list $ss $ff]] [kerf::size::miss_line v [list $ff $ss]]
} -result {{v misses first_crossing at ss by 3.6% (0.37 ns against 0.3571 ns)} {v misses first_crossing at ss by 3.6% (0.37 ns against 0.3571 ns)}}

test refine-check-scaled-miss {a first crossing over its scaled limit in the check is a miss of the written point, with its figure and limit} -body {
    puts "   running refine with a check whose first crossing at ss misses its scaled limit"
    set targets [plain_targets 3.0e9]
    set result [model_refine $targets 1.0 {} [list model_check 1.0 {first_crossing {{ss -0.036 0.37 0.35714285714 ns}}}] $targets]
    list [dict get $result misses] [kerf::size::miss_line plain [dict get $result misses]]
} -result {{{first_crossing ss -0.036 0.37 0.35714285714 ns}} {plain misses first_crossing at ss by 3.6% (0.37 ns against 0.3571 ns)}}

test refine-check-missing-ends {the check runs only the corners and ends that a point lacks} -body {
    kerf::check::missing $corners {ss {low {}} sf {low {} high {}} ff {low {} high {}} fs {low {}}}
} -result {tt {low high} ss high fs high}

# Work folders
test refine-claim-new {a new folder is made and marked} -body {
    set folder [file join $work claim_new]
    kerf::run::claim $folder size
    list [file isdirectory $folder] [file exists [file join $folder .kerf-work]]
} -result {1 1}

test refine-claim-own {a folder with kerf's marker is emptied} -body {
    set folder [file join $work claim_own]
    kerf::run::claim $folder size
    close [open [file join $folder old.log] w]
    kerf::run::claim $folder size
    lsort [lmap path [glob -nocomplain -directory $folder * .*] {file tail $path}]
} -result {. .. .kerf-work}

test refine-claim-foreign {a non-empty folder without the marker is refused and left as it was} -body {
    set folder [file join $work claim_foreign]
    file mkdir $folder
    kerf::run::spill [file join $folder notes.txt] "keep\n"
    set caught [catch {kerf::run::claim $folder size} message]
    list $caught [string match "work folder * holds 1 files or folders and no .kerf-work marker, so kerf did not create it; give a new or empty folder" $message] \
        [slurp [file join $folder notes.txt]] [file exists [file join $folder .kerf-work]]
} -result {1 1 {keep
} 0}

test refine-claim-file {a work path that is a file is refused} -body {
    set path [file join $work claim_file]
    kerf::run::spill $path "x\n"
    kerf::run::claim $path size
} -returnCodes error -match glob -result {work folder * is a file, not a folder}

test refine-size-work-foreign {kerf size with a foreign non-empty work folder exits 1 and leaves it untouched} -body {
    puts "   running kerf size inverter_pmos --work on a folder with another file in it"
    set folder [file join $work size_foreign]
    file mkdir $folder
    kerf::run::spill [file join $folder results.csv] "1,2\n"
    set out [file join $work foreign.sizes]
    lassign [run_kerf size inverter_pmos --work $folder --out $out] status output errors
    list $status [string match "kerf size: work folder * no .kerf-work marker*" [string trim $errors]] \
        [slurp [file join $folder results.csv]] [file exists $out]
} -result {1 1 {1,2
} 0}

# Edited limits
test refine-edited-limit {one limit of one row is changed and no other} -body {
    set text [kerf::corners::edited [slurp $limits] f0_max min 2.6]
    set path [file join $work edited.toml]
    kerf::run::spill $path $text
    set edited [kerf::corners::limits $path]
    list [dict get $edited f0_max] [dict get $edited tuning_ratio] [dict get $edited vpp_floor]
} -result {2.6 1.15 0.9}

test refine-edited-no-key {a row without the key is refused} -body {
    kerf::corners::edited [slurp $limits] burst_energy min 3
} -returnCodes error -result {limits text: row burst_energy has no min, not one to change}

test refine-edited-no-row {a row that the file lacks is refused} -body {
    kerf::corners::edited [slurp $limits] nosuch min 3
} -returnCodes error -result {limits text: row nosuch has no min, not one to change}

# Keep the scratch directory when a case failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}
cleanupTests

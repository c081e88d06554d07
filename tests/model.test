# Verilog-A model of the block and kerf model
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::model

set fixture_report [file join $root tests fixtures model_report]
set block_log [file join $root tests fixtures model_block.log]
set committed_fit [file join $root views uwb_ring_fit.va]

# Tables of the case fit file
# tests/cases/model/fit.va is fit_text of these numbers; f0 falls with VCTRL
# and the OUT swing rises.
set case_runs {
    vdd 1.8
    f0 {0 4.0e9 0.6 3.6e9 1.2 3.3e9 1.8 3.2e9}
    out {0 1.5 0.6 1.6 1.2 1.7 1.8 1.75}
    first {3.2e9 2.6e-10 4.0e9 2.75e-10}
    off 2.3e-9
}
set case_core {3.2e9 1.5e-3 4.0e9 1.6e-3}
set case_source "the fixed numbers of tests/model.test, not a sign-off run"

# Core current of the committed fit file, against f0
set committed_core {3.6591e9 0.00160262 4.39897e9 0.00167052}

# Copy the model's views with a fit file into a scratch folder
proc model_views {name {fit {}}} {
    if {$fit eq {}} {
        set fit $::committed_fit
    }
    set views [scratch $name]
    foreach file {uwb_ring.va uwb_ring_model.spice} {
        file copy [file join $::root views $file] [file join $views $file]
    }
    file copy $fit [file join $views uwb_ring_fit.va]
    return $views
}

# Copy the fixture report into a scratch folder
proc model_report {name} {
    set report [scratch $name]
    file copy [file join $::fixture_report spec] [file join $report spec]
    return $report
}

# Replace text that a file holds exactly once, or fail
proc edit_once {path from to} {
    set text [slurp $path]
    set first [string first $from $text]
    if {$first < 0 || [string first $from $text [expr {$first + 1}]] >= 0} {
        error "$path does not hold '$from' exactly once"
    }
    kerf::run::spill $path [string replace $text $first [expr {$first + [string length $from] - 1}] $to]
}

# Compile the model with the case fit file, once for the whole file
proc case_osdi {} {
    if {[info exists ::case_osdi_path]} {
        return $::case_osdi_path
    }
    set folder [scratch model_case_osdi]
    file copy [file join $::root views uwb_ring.va] [file join $folder uwb_ring.va]
    file copy [case model/fit.va] [file join $folder uwb_ring_fit.va]
    set ::case_osdi_path [kerf::model::compile [file join $folder uwb_ring.va] [file join $folder uwb_ring.osdi]]
    return $::case_osdi_path
}

# Simulated f0 of the case model at one VCTRL, from the case deck, GHz
proc case_f0 {vctrl} {
    set osdi [case_osdi]
    set folder [file join [file dirname $osdi] vctrl_$vctrl]
    file delete -force $folder
    file mkdir $folder
    file copy $osdi [file join $folder uwb_ring.osdi]
    file copy [file join $::root views uwb_ring_model.spice] [file join $folder dut.spice]
    set deck [file join $folder run.sp]
    kerf::run::spill $deck "* uwb_ring model f0 at VCTRL $vctrl V\n.param vc=$vctrl\n[slurp [case model/f0.sp]]"

    # Run and read the one f0 line
    lassign [ngspice_run $deck] failed output
    if {$failed} {
        error "case deck at vctrl $vctrl V: ngspice failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|error)\M|Timestep too small|aborted} $line]} {
            error "case deck at vctrl $vctrl V: ngspice error '[string trim $line]'"
        }
    }
    if {![regexp -line {^model f0 (\S+) GHz$} $output -> f0] || ![kerf::sizes::finite $f0]} {
        error "case deck at vctrl $vctrl V: no f0 line in $output"
    }
    puts "   simulated f0 [format %.5f $f0] GHz at vctrl $vctrl V"
    return $f0
}

# Error row of one figure, every other figure on the block
proc error_row {name value} {
    set row {f0 0.0 out 0.0 first 0.0 energy 0.0 off 0.0}
    dict set row $name $value
    return $row
}

# Misses of one figure at each given error
proc misses_at {name values} {
    return [lmap value $values {kerf::model::misses [list 0.9 [error_row $name $value]]}]
}

# Bench figures of one point
proc point {f0 out first energy off} {
    return [dict create f0 $f0 out $out first $first energy $energy off $off]
}

# Case fit file
test model-fit-case-file {the case fit file is fit_text of the test's tables} -body {
    puts "   writing fit_text of the case tables"
    expr {[kerf::model::fit_text $case_runs $case_core $case_source] eq [slurp [case model/fit.va]]}
} -result 1

# Fit at its own table points
# lookup reaches a point through the segment below it, (x1 - x0) times the
# slope, so a point may come out a rounding step from its table value.
test model-lookup-table-points {lookup gives the table's value at every table x} -body {
    puts "   looking up the case f0 and swing tables and the fixture's tune tables at their points"
    set runs [kerf::model::read_runs $fixture_report]
    set wrong {}
    foreach table [list [dict get $case_runs f0] [dict get $case_runs out] [dict get $runs f0] [dict get $runs out]] {
        foreach {x y} $table {
            set value [kerf::model::lookup $table $x]
            if {abs($value - $y) > 1e-12 * abs($y)} {
                lappend wrong [list $x $y $value]
            }
        }
    }
    set wrong
} -result {}

test model-lookup-ends {lookup holds the end values outside the table} -body {
    puts "   looking up the case f0 table below 0 V and above 1.8 V"
    set table [dict get $case_runs f0]
    list [kerf::model::lookup $table -0.5] [kerf::model::lookup $table 2.5]
} -result {4.0e9 3.2e9}

test model-lookup-garbled {a table of odd length or one that does not rise in x is an error} -body {
    puts "   looking up {0 1 0.5} and {0 1 0.6 2 0.3 3}"
    list [catch {kerf::model::lookup {0 1 0.5} 0.2} first] $first \
        [catch {kerf::model::lookup {0 1 0.6 2 0.3 3} 0.7} second] $second
} -result {1 {table '0 1 0.5' is not x y pairs} 1 {table '0 1 0.6 2 0.3 3' does not rise in x}}

test model-sim-table-points {the simulated f0 at the table points 0, 0.6 and 1.2 V is within 0.2% of the table} -body {
    puts "   running the case deck on the case model at three table points"
    set ratios {}
    foreach vctrl {0 0.6 1.2} {
        set want [expr {[kerf::model::lookup [dict get $case_runs f0] $vctrl] / 1e9}]
        lappend ratios [expr {abs([case_f0 $vctrl] / $want - 1.0) < 0.002}]
    }
    set ratios
} -result {1 1 1}

# Between table points
test model-lookup-between-falling {lookup on the falling f0 table lies strictly between its neighbours} -body {
    puts "   looking up the case f0 table at 0.15 and 1.5 V"
    set table [dict get $case_runs f0]
    set low [kerf::model::lookup $table 0.15]
    set high [kerf::model::lookup $table 1.5]
    list [expr {$low < 4.0e9 && $low > 3.6e9}] [expr {$high < 3.3e9 && $high > 3.2e9}]
} -result {1 1}

test model-lookup-between-rising {lookup on the rising swing table lies strictly between its neighbours} -body {
    puts "   looking up the case swing table at 0.15 and 1.5 V"
    set table [dict get $case_runs out]
    set low [kerf::model::lookup $table 0.15]
    set high [kerf::model::lookup $table 1.5]
    list [expr {$low > 1.5 && $low < 1.6}] [expr {$high > 1.7 && $high < 1.75}]
} -result {1 1}

test model-sim-between {the simulated f0 at 0.3 V lies between the simulated f0 at 0 and 0.6 V} -body {
    puts "   running the case deck at 0, 0.3 and 0.6 V"
    set low [case_f0 0]
    set middle [case_f0 0.3]
    set high [case_f0 0.6]
    expr {$low > $middle && $middle > $high}
} -result 1

# Hand check
# At 1.0 V, between 0.6 V (3.6 GHz) and 1.2 V (3.3 GHz) of the case table:
# 3.6 + (1.0 - 0.6) / (1.2 - 0.6) * (3.3 - 3.6) = 3.6 - 0.2 = 3.4 GHz.
test model-sim-hand {the simulated f0 at 1.0 V is within 0.2% of 3.4 GHz, worked out by hand} -body {
    puts "   running the case deck at 1.0 V against 3.4 GHz"
    set f0 [case_f0 1.0]
    expr {abs($f0 / 3.4 - 1.0) < 0.002}
} -result 1

# Tolerances
test model-misses-f0 {f0 errors of 2.99% pass and 3.01% miss, both signs} -body {
    puts "   judging f0 errors of +-2.99% and +-3.01%"
    misses_at f0 {2.99 -2.99 3.01 -3.01}
} -result {{} {} {{0.9 f0 3.01}} {{0.9 f0 -3.01}}}

test model-misses-out {OUT swing errors of 4.99% pass and 5.01% miss, both signs} -body {
    puts "   judging OUT swing errors of +-4.99% and +-5.01%"
    misses_at out {4.99 -4.99 5.01 -5.01}
} -result {{} {} {{0.9 out 5.01}} {{0.9 out -5.01}}}

test model-misses-first {first crossing errors of 19.9 ps pass and 20.1 ps miss, both signs} -body {
    puts "   judging first crossing errors of +-19.9 ps and +-20.1 ps"
    misses_at first {19.9 -19.9 20.1 -20.1}
} -result {{} {} {{0.9 first 20.1}} {{0.9 first -20.1}}}

test model-misses-energy {burst energy errors of 4.99% pass and 5.01% miss, both signs} -body {
    puts "   judging burst energy errors of +-4.99% and +-5.01%"
    misses_at energy {4.99 -4.99 5.01 -5.01}
} -result {{} {} {{0.9 energy 5.01}} {{0.9 energy -5.01}}}

test model-misses-off {off current errors of 4.99% pass and 5.01% miss, both signs} -body {
    puts "   judging off current errors of +-4.99% and +-5.01%"
    misses_at off {4.99 -4.99 5.01 -5.01}
} -result {{} {} {{0.9 off 5.01}} {{0.9 off -5.01}}}

test model-worst-first {worst picks the larger error when it comes first} -body {
    puts "   worst of f0 -2.0% at 0 V and +1.0% at 0.9 V"
    set worst [kerf::model::worst [list 0 [error_row f0 -2.0] 0.9 [error_row f0 1.0]]]
    dict get $worst f0
} -result {0 -2.0}

test model-worst-second {worst picks the larger error when it comes second} -body {
    puts "   worst of first +5 ps at 0 V and -12 ps at 1.8 V"
    set worst [kerf::model::worst [list 0 [error_row first 5.0] 1.8 [error_row first -12.0]]]
    dict get $worst first
} -result {1.8 -12.0}

# Errors
test model-errors-sign {errors are percent of the block, positive when the model is above, and ps for first} -body {
    puts "   errors of a model point against a block point"
    set model [list 0 [point 4.12 1.5 280.0 7.0 2.0]]
    set block [list 0 [point 4.0 1.6 270.0 7.5 2.5]]
    set row [lindex [kerf::model::errors $model $block] 1]
    lmap name {f0 out first energy off} {format %.4f [dict get $row $name]}
} -result {3.0000 -6.2500 10.0000 -6.6667 -20.0000}

test model-errors-other-point {a model point at another VCTRL than the block's is an error} -body {
    puts "   errors of a point at 0.9 V against one at 1.8 V"
    kerf::model::errors [list 0.9 [point 3.3 1.7 260 7.4 2.3]] [list 1.8 [point 3.3 1.7 260 7.4 2.3]]
} -returnCodes error -result {model point at vctrl 0.9 V against block point at 1.8 V}

test model-errors-other-count {model and block runs with different numbers of points are an error} -body {
    puts "   errors of two points against one"
    kerf::model::errors [list 0 [point 4 1.5 270 7.7 2.3] 0.9 [point 3.3 1.7 260 7.4 2.3]] \
        [list 0 [point 4 1.5 270 7.7 2.3]]
} -returnCodes error -result {model and block runs have different points}

# Compare
test model-compare-clean {the committed model with the committed fit agrees with the block's run} -body {
    puts "   running kerf model --compare on a copy of views/"
    set work [scratch model_compare_clean_work]
    lassign [run_kerf model --compare --views [model_views model_compare_clean] --reference $block_log \
        --work $work] status output errors
    list $status [lindex [split [string trim $output] \n] end] [string trim $errors] \
        [file exists [file join $work agreement.md]]
} -result {0 {kerf model: the model agrees with the block at every point, within every tolerance} {} 1}

test model-compare-f0-doubled {a fit with every f0 doubled is outside the f0 tolerance} -body {
    puts "   running kerf model --compare on a fit with f0 doubled"
    set runs [kerf::model::on_f0 [kerf::model::read_runs $fixture_report]]
    set doubled {}
    foreach {vctrl f0} [dict get $runs f0] {
        lappend doubled $vctrl [expr {2.0 * $f0}]
    }
    dict set runs f0 $doubled
    set fit [file join [scratch model_doubled_fit] uwb_ring_fit.va]
    kerf::run::spill $fit [kerf::model::fit_text $runs $committed_core "the fixture report with f0 doubled"]
    lassign [run_kerf model --compare --views [model_views model_doubled $fit] --reference $block_log \
        --work [scratch model_doubled_work]] status output errors
    list $status [regexp {^kerf model: the model is outside its tolerance: .*\mf0 [0-9.]+ at vctrl 0(\.0)? V} $errors]
} -result {1 1}

test model-compare-enable-inverted {a model whose enable sense is inverted fails the comparison} -body {
    puts "   running kerf model --compare on a model enabled by EN low"
    set views [model_views model_inverted]
    edit_once [file join $views uwb_ring.va] {(V(EN, VSS) - 0.5 * vdd)} {(0.5 * vdd - V(EN, VSS))}
    lassign [run_kerf model --compare --views $views --reference $block_log \
        --work [scratch model_inverted_work]] status output errors
    list $status [string match "kerf model: model run line *: ngspice error 'Error: measure *" $errors]
} -result {1 1}

# Fit failures
# Each failure leaves the scratch views' fit file, a copy of the committed
# one, as it was.
test model-fit-missing-log {a missing burst run log ends kerf model} -body {
    puts "   running kerf model on a report without spec/burst/tt/run.log"
    set report [model_report model_missing_log]
    file delete [file join $report spec burst tt run.log]
    set views [model_views model_missing_log_views]
    lassign [run_kerf model --report $report --views $views --work [scratch model_missing_log_work]] status output errors
    list $status [string trim $errors] [expr {[slurp [file join $views uwb_ring_fit.va]] eq [slurp $committed_fit]}]
} -match glob -result {1 {kerf model: no burst run at tt: */spec/burst/tt/run.log not found; run signoff run signoff/uwb_ring.toml first} 1}

test model-fit-missing-off {an off log without its supply_na line ends kerf model} -body {
    puts "   running kerf model on an off log without supply_na"
    set report [model_report model_missing_off]
    edit_once [file join $report spec off tt run.log] "supply_na = 2.82113\n" {}
    set views [model_views model_missing_off_views]
    lassign [run_kerf model --report $report --views $views --work [scratch model_missing_off_work]] status output errors
    list $status [string trim $errors] [expr {[slurp [file join $views uwb_ring_fit.va]] eq [slurp $committed_fit]}]
} -result {1 {kerf model: off run: no supply_na line} 1}

test model-fit-missing-first-fall {a burst log without the first fall of burst 1 at one end ends kerf model} -body {
    puts "   running kerf model on a burst log without burst 1 at 1.8 V"
    set report [model_report model_missing_fall]
    edit_once [file join $report spec burst tt run.log] \
        "burst 1 at vctrl 1.8 V: out 1.8 V before enable, first fall 331.792 ps\n" {}
    set views [model_views model_missing_fall_views]
    lassign [run_kerf model --report $report --views $views --work [scratch model_missing_fall_work]] status output errors
    list $status [string trim $errors] [expr {[slurp [file join $views uwb_ring_fit.va]] eq [slurp $committed_fit]}]
} -result {1 {kerf model: burst run: no first fall of burst 1 at vctrl 1.8 V} 1}

test model-fit-garbled-point {a garbled number in a tune point line ends kerf model} -body {
    puts "   running kerf model on a tune log with f0 4.0x841 GHz"
    set report [model_report model_garbled_point]
    edit_once [file join $report spec tune tt run.log] "f0 4.09841 GHz" "f0 4.0x841 GHz"
    set views [model_views model_garbled_point_views]
    lassign [run_kerf model --report $report --views $views --work [scratch model_garbled_point_work]] status output errors
    list $status [string trim $errors] [expr {[slurp [file join $views uwb_ring_fit.va]] eq [slurp $committed_fit]}]
} -result {1 {kerf model: tune log line 'point vctrl 0.3 V f0 4.0x841 GHz vpp 1.59227 V out 1.38125 V' holds '4.0x841', not a number} 1}

test model-fit-stopped-point {a stopped ring at one tune point ends kerf model} -body {
    puts "   running kerf model on a tune log stopped at 0.9 V"
    set report [model_report model_stopped_point]
    edit_once [file join $report spec tune tt run.log] "point vctrl 0.9 V f0 3.66522 GHz vpp 1.75883 V out 1.51835 V" \
        "point vctrl 0.9 V stopped vpp 0.01 V out 0 V"
    set views [model_views model_stopped_point_views]
    lassign [run_kerf model --report $report --views $views --work [scratch model_stopped_point_work]] status output errors
    list $status [string trim $errors] [expr {[slurp [file join $views uwb_ring_fit.va]] eq [slurp $committed_fit]}]
} -result {1 {kerf model: tune run: the ring is stopped at vctrl 0.9 V, which the model can't follow} 1}

test model-fit-openvaf-syntax {a model with a syntax error ends kerf model with openvaf's reason} -body {
    puts "   running kerf model on a model missing a semicolon"
    set views [model_views model_syntax_views]
    edit_once [file join $views uwb_ring.va] "f0 = fit_f0(vc);" "f0 = fit_f0(vc)"
    lassign [run_kerf model --report $fixture_report --views $views --work [scratch model_syntax_work]] status output errors
    list $status [string match "kerf model: openvaf failed on */zero/uwb_ring.va: *expected ';'*" $errors] \
        [expr {[slurp [file join $views uwb_ring_fit.va]] eq [slurp $committed_fit]}]
} -result {1 1 1}

# The message of a failed openvaf goes to logs and CI output as well as to a
# terminal, so it must carry no terminal escape codes. openvaf colours its
# messages whenever TERM names a terminal, even into a pipe, so the case sets
# TERM=xterm as an interactive shell does.
test model-fit-openvaf-plain-message {openvaf's reason reaches the message as plain text, with TERM=xterm} -body {
    puts "   running kerf model on a model missing a semicolon with TERM=xterm, looking for escape codes"
    set views [model_views model_plain_views]
    edit_once [file join $views uwb_ring.va] "f0 = fit_f0(vc);" "f0 = fit_f0(vc)"
    set saved {}
    foreach name {TERM NO_COLOR} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(TERM) xterm
    unset -nocomplain ::env(NO_COLOR)
    try {
        lassign [run_kerf model --report $fixture_report --views $views --work [scratch model_plain_work]] \
            status output errors
    } finally {
        foreach name {TERM NO_COLOR} {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    list $status [string match "*expected ';'*" $errors] [string first \x1b $errors]
} -result {1 1 -1}

test model-fit-openvaf-fails {an openvaf that exits 1 ends kerf model} -body {
    puts "   running kerf model with a stand-in openvaf that exits 1"
    set stub [scratch model_openvaf_stub]
    kerf::run::spill [file join $stub openvaf] "#!/bin/sh\necho 'stand-in openvaf failure'\nexit 1\n"
    file attributes [file join $stub openvaf] -permissions 0755
    set views [model_views model_openvaf_views]
    set saved $::env(PATH)
    set ::env(PATH) $stub:$saved
    try {
        lassign [run_kerf model --report $fixture_report --views $views --work [scratch model_openvaf_work]] \
            status output errors
    } finally {
        set ::env(PATH) $saved
    }
    list $status [string match "kerf model: openvaf failed on */zero/uwb_ring.va: stand-in openvaf failure*" $errors] \
        [expr {[slurp [file join $views uwb_ring_fit.va]] eq [slurp $committed_fit]}]
} -result {1 1 1}

# Fit on the fixture report
# The fixture logs are from the sign-off run that wrote the committed fit
# file, so only the line naming the report differs.
test model-fit-fixture {kerf model on the fixture report writes the committed fit, which then agrees with the block} -body {
    puts "   running kerf model on tests/fixtures/model_report"
    set views [model_views model_fit_views]
    file delete [file join $views uwb_ring_fit.va]
    set work [scratch model_fit_work]
    lassign [run_kerf model --report $fixture_report --views $views --work $work] status output errors
    if {$status} {
        error "kerf model: $errors"
    }
    set fit [slurp [file join $views uwb_ring_fit.va]]
    regexp -line {^\s*else if \(v <= 0\.3\) fit_f0 = \S+ \+ \(v - \S+\) \* \((\S+) - } $fit -> f0_at_point
    set differences {}
    foreach ours [split $fit \n] theirs [split [slurp $committed_fit] \n] {
        if {$ours ne $theirs} {
            lappend differences [list $ours $theirs]
        }
    }
    puts "   running kerf model --compare on the new fit"
    lassign [run_kerf model --compare --views $views --reference $block_log --work [scratch model_fit_compare]] \
        compare_status compare_output compare_errors
    list $status [file exists [file join $work uwb_ring.osdi]] $f0_at_point $differences $compare_status
} -result {0 1 4.09841e+09 {{{// in tests/fixtures/model_report/spec.} {// in build/signoff/uwb_ring/spec.}}} 0}

# Bench logs
test model-parse-bench-fixture {the block's bench log gives its three points} -body {
    puts "   reading tests/fixtures/model_block.log"
    set points [kerf::model::parse_bench [slurp $block_log] "block log"]
    list [dict keys $points] [dict get $points 0.9 first] [dict get $points 1.8 off]
} -result {{0.0 0.9 1.8} 331.621 2.81347}

test model-parse-bench-two-lines {a bench log with two model lines is an error} -body {
    puts "   reading a bench log with two model lines"
    kerf::model::parse_bench [slurp [case model/bench_two_lines.log]] "case log"
} -returnCodes error -result {case log: 2 model lines, not the bench's three}

test model-parse-bench-unparsed {a model line without a unit is an error} -body {
    puts "   reading a model line with no ps after first"
    kerf::model::parse_bench [slurp [case model/bench_unparsed.log]] "case log"
} -returnCodes error -result {case log line 3: unparsed line 'model vctrl 0.9 V f0 3.32772 GHz out 1.772 V first 260.297 energy 7.46383 pJ off 2.32002 nA'}

test model-parse-bench-garbled {a figure that is not a number is an error} -body {
    puts "   reading a model line with first 2x0.297 ps"
    kerf::model::parse_bench [slurp [case model/bench_garbled.log]] "case log"
} -returnCodes error -result {case log line 3, first: '2x0.297' is not a number}

test model-parse-bench-zero {a zero burst energy is an error} -body {
    puts "   reading a model line with energy 0 pJ"
    kerf::model::parse_bench [slurp [case model/bench_zero_energy.log]] "case log"
} -returnCodes error -result {case log line 3: energy 0.0 is not positive}

test model-parse-bench-negative {a negative off current is an error} -body {
    puts "   reading a model line with off -0.0153 nA"
    kerf::model::parse_bench [slurp [case model/bench_negative_off.log]] "case log"
} -returnCodes error -result {case log line 4: off -0.0153 is not positive}

test model-parse-bench-error {an ngspice Error line is an error, even with three good model lines} -body {
    puts "   reading a bench log with a failed measure"
    kerf::model::parse_bench [slurp [case model/bench_error.log]] "case log"
} -returnCodes error -result {case log line 3: ngspice error 'Error: measure  third  when(WHEN) : out of interval'}

cleanupTests

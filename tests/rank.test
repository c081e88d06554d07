# Ranking of the variants and kerf rank
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::rank

# Figures of one corner: f0 at both ends, Vpp and OUT swing at the low end
proc corner_figures {f0_low f0_high {vpp 1.2} {out 1.4}} {
    return [dict create low [dict create f0 $f0_low vpp $vpp out $out] \
        high [dict create f0 $f0_high vpp 1.6 out 1.6]]
}

# Targets of every row at the corners given
proc flat_targets {corners} {
    set targets {}
    foreach corner $corners {
        dict set targets f0_max $corner 4.0e9
        dict set targets tuning_ratio $corner 1.2
        dict set targets vpp_floor $corner 1.0
        dict set targets out_swing $corner 1.0
    }
    return $targets
}

# Entry with one least margin on f0_max and every other row well met
proc margin_entry {variant margin energy} {
    set judged {}
    dict set judged f0_max [dict create corner ss figure 1.0 target 1.0 margin $margin]
    foreach row {tuning_ratio vpp_floor out_swing} {
        dict set judged $row [dict create corner tt figure 1.0 target 1.0 margin 0.5]
    }
    return [kerf::rank::entry $variant $judged $energy]
}

# Names of entries in ranked order
proc ranked {args} {
    return [lmap entry [kerf::rank::order $args] {dict get $entry variant}]
}

# Judging
test rank-judge-worst-first {the worst corner of a row is the one with the least margin, when it comes first} -body {
    puts "   judging f0_max with ss worse than tt"
    set figures [dict create ss [corner_figures 4.2e9 3.5e9] tt [corner_figures 5.0e9 4.0e9]]
    set judged [kerf::rank::judge $figures [flat_targets {ss tt}]]
    list [dict get $judged f0_max corner] [format %.4f [dict get $judged f0_max margin]]
} -result {ss 0.0500}

test rank-judge-worst-second {the worst corner of a row is the one with the least margin, when it comes second} -body {
    puts "   judging f0_max with tt worse than ss"
    set figures [dict create ss [corner_figures 5.0e9 4.0e9] tt [corner_figures 4.2e9 3.5e9]]
    set judged [kerf::rank::judge $figures [flat_targets {ss tt}]]
    list [dict get $judged f0_max corner] [format %.4f [dict get $judged f0_max margin]]
} -result {tt 0.0500}

test rank-judge-ratio {the tuning ratio is the low end's f0 over the high end's} -body {
    puts "   judging a ratio of 1.25 against 1.2"
    set judged [kerf::rank::judge [dict create tt [corner_figures 5.0e9 4.0e9]] [flat_targets tt]]
    list [format %.4f [dict get $judged tuning_ratio figure]] [format %.4f [dict get $judged tuning_ratio margin]]
} -result {1.2500 0.0417}

test rank-judge-just-past {a figure just under its target misses the row, and one on it meets it} -body {
    puts "   judging Vpp just under and on its target"
    set under [kerf::rank::judge [dict create tt [corner_figures 5.0e9 4.0e9 0.9999]] [flat_targets tt]]
    set on [kerf::rank::judge [dict create tt [corner_figures 5.0e9 4.0e9 1.0]] [flat_targets tt]]
    list [kerf::rank::meets $under] [kerf::rank::percent [dict get $under vpp_floor margin]] [kerf::rank::meets $on]
} -result {0 -0.0% 1}

test rank-judge-missing-corner {a corner with targets but no figures is an error} -body {
    puts "   judging with the ss figures missing"
    kerf::rank::judge [dict create tt [corner_figures 5.0e9 4.0e9]] [flat_targets {tt ss}]
} -returnCodes error -result {no figures at corner ss, low end of the tuning range}

test rank-judge-missing-row {a binding row with no targets is an error} -body {
    puts "   judging with no targets for out_swing"
    kerf::rank::judge [dict create tt [corner_figures 5.0e9 4.0e9]] [dict remove [flat_targets tt] out_swing]
} -returnCodes error -result {no targets for row out_swing}

test rank-least-orders {the least margin over the rows is found whichever row holds it} -body {
    puts "   finding the least margin on vpp_floor, then on f0_max"
    set first [kerf::rank::least [dict create f0_max {corner ss margin 0.10} vpp_floor {corner fs margin 0.02}]]
    set second [kerf::rank::least [dict create f0_max {corner ss margin 0.02} vpp_floor {corner fs margin 0.10}]]
    list [dict get $first row] [dict get $second row]
} -result {vpp_floor f0_max}

# Order
test rank-order-margin-first {the greater least margin ranks first, given first} -body {
    puts "   ordering margins 5% and 2%"
    ranked [margin_entry wide 0.05 9.0] [margin_entry narrow 0.02 6.0]
} -result {wide narrow}

test rank-order-margin-second {the greater least margin ranks first, given second} -body {
    puts "   ordering margins 2% and 5%"
    ranked [margin_entry narrow 0.02 6.0] [margin_entry wide 0.05 9.0]
} -result {wide narrow}

test rank-order-tie-energy {a tie on least margin goes to the lower burst energy, in both orders} -body {
    puts "   ordering a margin tie by energy"
    list [ranked [margin_entry hungry 0.03 9.0] [margin_entry frugal 0.03 6.0]] \
        [ranked [margin_entry frugal 0.03 6.0] [margin_entry hungry 0.03 9.0]]
} -result {{frugal hungry} {frugal hungry}}

test rank-order-tie-grid {margins that print alike tie, and the energy orders them} -body {
    puts "   ordering margins 3.01% and 3.04%, which print as 3.0%"
    ranked [margin_entry hungry 0.0304 9.0] [margin_entry frugal 0.0301 6.0]
} -result {frugal hungry}

test rank-order-full-tie {a tie on margin and energy is ordered by name} -body {
    puts "   ordering a full tie"
    list [ranked [margin_entry beta 0.03 6.0] [margin_entry alpha 0.03 6.0]] \
        [ranked [margin_entry alpha 0.03 6.0] [margin_entry beta 0.03 6.0]]
} -result {{alpha beta} {alpha beta}}

test rank-order-miss-below {a variant that misses one row ranks below every variant that meets all, even on the same printed margin and with less energy} -body {
    puts "   ordering a miss of -0.04% against meets of +0.04% and +20%"
    ranked [margin_entry missing -0.0004 1.0] [margin_entry close 0.0004 9.0] [margin_entry easy 0.20 9.5]
} -result {easy close missing}

test rank-order-misses {variants that each miss a row are ordered by their least margin} -body {
    puts "   ordering two misses"
    ranked [margin_entry far -0.20 5.0] [margin_entry near -0.05 9.0]
} -result {near far}

test rank-entry-garbled-energy {an energy that is not a number is an error} -body {
    puts "   making an entry with energy 'pJ'"
    margin_entry bad 0.05 pJ
} -returnCodes error -result {variant bad: burst energy 'pJ' is not a number}

# Reasons
# Checks beside the order, read from the run logs
# Logs of a variant's check runs, with the burst run's text given
proc check_logs {variant burst} {
    return [dict create $variant/burst_tt $burst $variant/off_ff_85c "supply_na = 150\n"]
}

test rank-read-not-found {a burst run whose first crossing was not found reads as infinite, printed as not found} -body {
    puts "   reading check runs whose OUT never fell"
    set logs [check_logs plain "first crossing not found: t_first_ns and start_spread_ps are not printed\nenergy_pj = 6.2\n"]
    lassign [kerf::rank::read_runs plain {} $logs] figures values
    list [dict get $values first_crossing] [dict get $values start_repeat] [dict get $values burst_energy]
} -result {Inf Inf 6.2}

test rank-read-missing {a burst run without its start figures or the not-found line is an error} -body {
    puts "   reading check runs whose burst log ends after the energy"
    kerf::rank::read_runs plain {} [check_logs plain "energy_pj = 6.2\n"]
} -returnCodes error -result {plain/burst_tt: no t_first_ns in the run's output}

test rank-reasons {each place gives the reason against the one above it} -body {
    puts "   writing the reasons of four places"
    set ordered [kerf::rank::order [list [margin_entry best 0.05 9.0] [margin_entry second 0.02 6.0] \
        [margin_entry third 0.02 7.0] [margin_entry last -0.10 5.0]]]
    lmap index {0 1 2 3} {kerf::rank::reason $ordered $index}
} -result {{meets every binding row at every corner; least margin +5.0% (f0_max at ss), the greatest of the variants that meet them all} {meets every binding row; its least margin +2.0% (f0_max at ss) is less than the +5.0% of best} {meets every binding row; its least margin ties with second, and its burst energy at tt, 7.00 pJ, is higher than 6.00 pJ} {misses f0_max (-10.0% at ss), so it ranks below every variant that meets them all; least margin -10.0% (f0_max at ss)}}

# Command
# A stand-in ngspice prints the binding points of every corner deck and the
# figures of the burst and off benches. It prints no energy for a deck that
# holds "nofigure" and exits 3 for a deck that holds "failrun", so no
# simulator runs.
set stub [scratch rank_stub]
set channel [open [file join $stub ngspice] w]
puts $channel {#!/bin/sh
if grep -q failrun "$2"; then echo "stand-in failure"; exit 3; fi
case "$2" in
  points.sp)
    echo "point low f0 5.0e9 vpp 1.5 out 1.4"
    echo "point high f0 4.0e9 vpp 1.6 out 1.5"
    echo "points done" ;;
  *)
    echo "t_first_ns = 0.2"
    echo "start_spread_ps = 5"
    grep -q nofigure "$2" || echo "energy_pj = 7.5"
    echo "supply_na = 300" ;;
esac}
close $channel
file attributes [file join $stub ngspice] -permissions 0755

# Run kerf rank with the stand-in ngspice first on PATH
proc rank_stubbed {args} {
    set saved $::env(PATH)
    set ::env(PATH) $::stub:$saved
    try {
        return [run_kerf rank {*}$args]
    } finally {
        set ::env(PATH) $saved
    }
}

test rank-command-stub {kerf rank with the stand-in writes the report and the winner} -body {
    puts "   running kerf rank on plain and inverter_pmos with the stand-in ngspice"
    set out [scratch rank_out]
    lassign [rank_stubbed --variants {plain inverter_pmos} --out [file join $out ranking.md] \
        --winner [file join $out winner] --work [file join $out work]] status output errors
    set report [slurp [file join $out ranking.md]]
    list $status [string trim [slurp [file join $out winner]]] \
        [regexp {Generated by `kerf rank`} $report] [llength [regexp -all -inline {\n### } $report]]
} -result {0 inverter_pmos 1 2}

test rank-command-unknown-variant {an unknown variant name lists the known ones} -body {
    puts "   running kerf rank on nosuch"
    lassign [run_kerf rank --variants nosuch] status output errors
    list $status [string trim $errors]
} -result {1 {kerf rank: unknown variant 'nosuch' (known variants: buffer_pmos, buffer_resistor, inverter_pmos, inverter_resistor, plain)}}

test rank-command-missing-sizes {a missing sizes file ends kerf rank} -body {
    puts "   running kerf rank with no sizes files"
    set empty [scratch rank_empty]
    lassign [run_kerf rank --variants plain --designs $empty --out [file join $empty ranking.md] \
        --winner [file join $empty winner] --work [file join $empty work]] status output errors
    list $status [string trim $errors] [file exists [file join $empty winner]]
} -match glob -result {1 {kerf rank: sizes file */rank_empty-*/plain.sizes: not found} 0}

test rank-command-no-record {a sizes file without the sizing record ends kerf rank} -body {
    puts "   running kerf rank on a sizes file that kerf size did not write"
    set designs [scratch rank_no_record]
    file copy [case rank_plain_no_record.sizes] [file join $designs plain.sizes]
    lassign [run_kerf rank --variants plain --designs $designs --out [file join $designs ranking.md] \
        --winner [file join $designs winner] --work [file join $designs work]] status output errors
    list $status [string trim $errors]
} -match glob -result {1 {kerf rank: sizes file */plain.sizes: no sizing record; run kerf size again}}

test rank-command-garbled-limits {a garbled limits file ends kerf rank} -body {
    puts "   running kerf rank with a garbled limits file"
    lassign [run_kerf rank --variants plain --limits [case char_limits_not_key_value.toml]] status output errors
    list $status [string trim $errors]
} -match glob -result {1 {kerf rank: limits file */char_limits_not_key_value.toml: line 12 in a corner is not key = value}}

test rank-command-missing-figure {a bench run that prints no burst energy ends kerf rank} -body {
    puts "   running kerf rank on benches whose burst run prints no energy"
    set out [scratch rank_nofigure]
    lassign [rank_stubbed --variants plain --benches [case rank_benches_nofigure] --out [file join $out ranking.md] \
        --winner [file join $out winner] --work [file join $out work]] status output errors
    list $status [string trim $errors] [file exists [file join $out ranking.md]]
} -result {1 {kerf rank: plain/burst_tt: no energy_pj in the run's output} 0}

test rank-command-ngspice-failure {an ngspice failure ends kerf rank} -body {
    puts "   running kerf rank on benches whose off run fails"
    set out [scratch rank_ngspice_fails]
    lassign [rank_stubbed --variants plain --benches [case rank_benches_failrun] --out [file join $out ranking.md] \
        --winner [file join $out winner] --work [file join $out work]] status output errors
    list $status [string trim $errors] [file exists [file join $out ranking.md]]
} -match glob -result {1 {kerf rank: plain/off_ff_85c: ngspice exited 3 (see */plain/off_ff_85c/run.log)} 0}

# Hand comparison
# The ranking's f0 of inverter_pmos at ss, VCTRL 0 V, from the committed
# sizes, against signoff's tune bench on the schematic netlist of the block
# that make netlist wrote from the same sizes. The tune bench's highest f0
# is at VCTRL 0 V; the other end is about 17% lower, and 1% catches a swap.
test rank-hand-signoff {the ranking's f0_max of inverter_pmos at ss matches signoff's tune bench on the schematic within 1%} -body {
    puts "   running kerf rank on inverter_pmos"
    set out [scratch rank_hand]
    lassign [run_kerf rank --variants inverter_pmos --out [file join $out ranking.md] \
        --winner [file join $out winner] --work [file join $out work]] status output errors
    if {$status} {
        error "kerf rank: $errors"
    }
    set points [kerf::size::parse_points [slurp [file join $out work inverter_pmos ss run.log]] {low high}]
    set ranked [expr {[dict get $points low f0] / 1e9}]
    puts "   running signoff sim tune --corner ss --schematic"
    set here [pwd]
    cd $::root
    set failed [catch {exec signoff sim signoff/uwb_ring.toml tune --corner ss --schematic \
        --out [file join $out signoff] 2>@1} text]
    cd $here
    if {$failed || ![regexp {f0_max_ghz=([0-9.eE+-]+)} $text -> signed]} {
        error "signoff sim gave no f0_max_ghz: $text"
    }
    puts [format "   ranking %.4f GHz, signoff %.4f GHz" $ranked $signed]
    expr {abs($ranked / $signed - 1.0) < 0.01}
} -result 1

# Feedback window text
test rank-window-empty {an empty window prints as empty, not as a range} -body {
    kerf::rank::window_text {window {scale 1.337 lower {over 0.836} upper {under 0.836} measured {0.836 1.044} empty yes}}
} -result {empty at scale 1.337 um: the tuning ratio needs a fraction of over 0.836 and f0_max one of under 0.836 (measured at 0.836, 1.044)}

test rank-window-range {a window with room prints as a range of fractions} -body {
    kerf::rank::window_text {window {scale 5.586 lower {under 0.279} upper {over 0.356} measured {0.279 0.303 0.356} empty no}}
} -result {fraction under 0.279 to over 0.356 at scale 5.586 um (measured at 0.279, 0.303, 0.356)}

cleanupTests

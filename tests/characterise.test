# Corners and device characterisation
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::characterise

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

set work [sizing_scratch characterise]

# Corners of the limits file
test char-corners-committed {the committed limits file gives five corners, ss at 1.71 V and 85 C with high resistors and capacitors} -body {
    set corners [kerf::corners::read $limits]
    list [dict keys $corners] [dict get $corners ss]
} -result {{tt ss ff sf fs} {name ss process ss vdd 1.71 temp 85 res high cap high}}

# Model lines of a corner
test char-model-lines-ss {the ss corner loads the ss transistors with high resistors and capacitors} -body {
    puts "   writing the model lines of ss"
    set lines [kerf::corners::model_lines [kerf::corners::get [kerf::corners::read $limits] ss] [kit_root] sky130A]
    lmap line [lsearch -all -inline -regexp $lines {parameters_|corners/|rescap/}] {file tail [lindex $line 1]}
} -result {parameters_fet_ss.spice parameters_res_high.spice parameters_cap_high.spice ss.spice specialized_cells.spice res_high__cap_high.spice res_high__cap_high__lin.spice}

test char-model-lines-tt {the tt corner, which names no resistor corner, loads typical resistors and capacitors} -body {
    puts "   writing the model lines of tt"
    set lines [kerf::corners::model_lines [kerf::corners::get [kerf::corners::read $limits] tt] [kit_root] sky130A]
    lmap line [lsearch -all -inline -regexp $lines {parameters_res|rescap/}] {file tail [lindex $line 1]}
} -result {parameters_res_nom.spice res_typical__cap_typical.spice res_typical__cap_typical__lin.spice}

test char-model-lines-mixed {a corner with high resistors and typical capacitors names a file that the kit does not have} -body {
    puts "   writing the model lines of res high, cap typical"
    kerf::corners::model_lines {name odd process ss vdd 1.71 temp 85 res high} [kit_root] sky130A
} -returnCodes error -match glob -result {corner odd: the kit has no res_high__cap_typical models under */rescap}

test char-corners-bad-res {a resistor corner that is not high, low or typical is an error} -body {
    puts "   reading a corner with res medium"
    kerf::corners::check "limits file x" {name ss process ss vdd 1.71 temp 85 res medium}
} -returnCodes error -result {limits file x: corner ss has res 'medium', not one of high, low, typical}

test char-corners-limits {the committed limits file gives the lower limits of the spec rows} -body {
    kerf::corners::limits $limits
} -result {f0_max 3.1 tuning_ratio 1.15 vpp_floor 0.9 out_swing 0.9}

test char-limits-committed {the lower limits of the committed limits file} -body {
    kerf::corners::limits $limits
} -result {f0_max 3.1 tuning_ratio 1.15 vpp_floor 0.9 out_swing 0.9}

test char-limits-bad-min {a row whose lower limit is not a number is refused} -body {
    kerf::corners::limits [case char_limits_bad_min.toml]
} -returnCodes error -match glob -result {limits file *char_limits_bad_min.toml: row f0_max has min 'fast', not a number}

test char-corners-not-key-value {a corner line that is not key = value is refused} -body {
    kerf::corners::read [case char_limits_not_key_value.toml]
} -returnCodes error -match glob -result {limits file */char_limits_not_key_value.toml: line 12 in a corner is not key = value}

test char-corners-bad-vdd {a supply that is not a number is refused} -body {
    kerf::corners::read [case char_limits_bad_vdd.toml]
} -returnCodes error -match glob -result {limits file *: corner ss has vdd '1.71V', not a number}

test char-corners-nokit {an unknown process is refused} -body {
    kerf::corners::read [case char_limits_nokit.toml]
} -returnCodes error -match glob -result {limits file *: corner ss has unknown process nokit}

test char-corners-missing {a missing limits file is refused} -body {
    kerf::corners::read [case char_limits_absent.toml]
} -returnCodes error -match glob -result {limits file */char_limits_absent.toml: not found}

test char-corners-get-unknown {a corner that the limits file does not hold is refused} -body {
    kerf::corners::get [kerf::corners::read $limits] nosuch
} -returnCodes error -result {no corner nosuch (corners: tt, ss, ff, sf, fs)}

# Output of a characterisation run
test char-parse-good {a finished run gives every figure of both transistor kinds at both lengths, and the resistors} -body {
    set devices [kerf::characterise::parse [slurp [case char_output_good.txt]]]
    list [dict keys $devices] [dict keys [dict get $devices pfet]] \
        [dict get $devices nfet 0.15 ieff] [dict get $devices pfet 0.18 cgd] \
        [llength [dict keys [dict get $devices pfet 0.18]]]
} -result {{nfet pfet res} {0.15 0.18} 0.000236863 7.08471e-17 12}

test char-parse-no-done {output without its end line is refused} -body {
    kerf::characterise::parse [slurp [case char_output_no_done.txt]]
} -returnCodes error -result {characterisation output has no end line; the run did not finish}

test char-parse-garbled-value {a figure that is not a number is refused} -body {
    kerf::characterise::parse [slurp [case char_output_garbled_value.txt]]
} -returnCodes error -result {characterisation output: nfet 0.18 vth is '0.7O7130', not a number}

test char-parse-missing-figure {output missing one figure is refused} -body {
    kerf::characterise::parse [slurp [case char_output_missing_figure.txt]]
} -returnCodes error -result {characterisation output: no cgd for pfet at L = 0.18 um}

test char-parse-zero-figure {a figure of zero is refused} -body {
    kerf::characterise::parse [slurp [case char_output_zero_figure.txt]]
} -returnCodes error -result {characterisation output: pfet at L = 0.15 um has cd 0.0, not positive}

# ngspice prints an overflow as INF, which Tcl reads as a double
test char-parse-infinite {a figure of INF is refused} -body {
    kerf::characterise::parse [slurp [case char_output_infinite.txt]]
} -returnCodes error -match glob -result {characterisation output*nfet*0.15*cd*INF*}

# A failed let leaves the last figure in the shared vector, and ngspice
# still exits 0, so the echoed mu is that figure: an error line must fail.
test char-parse-error-line {output with an ngspice error line is refused} -body {
    kerf::characterise::parse [slurp [case char_output_error_line.txt]]
} -returnCodes error -match glob -result {characterisation output*Error: argument out of range for divide*}

test char-parse-empty {output with no figure lines at all is refused} -body {
    kerf::characterise::parse "char done\n"
} -returnCodes error -result {characterisation output: no ih for nfet at L = 0.15 um}

# Cache files
test char-load-garbled {a garbled cache file is refused} -body {
    kerf::characterise::load [case char_garbled.tcl]
} -returnCodes error -match glob -result {characterisation cache file */char_garbled.tcl: not a Tcl dict}

test char-load-other-corner {a cache made at ss is refused for tt} -body {
    set corners [kerf::corners::read $limits]
    kerf::characterise::load [case char_ss.tcl] [dict get $corners tt]
} -returnCodes error -match glob -result {characterisation cache */char_ss.tcl: made for another corner or limits file (rerun kerf characterise)}

test char-load-own-corner {the same ss cache is accepted for ss} -body {
    set corners [kerf::corners::read $limits]
    dict get [kerf::characterise::load [case char_ss.tcl] [dict get $corners ss]] corner
} -result {name ss process ss vdd 1.71 temp 85}

test char-load-other-supply {a cache whose corner has another supply is refused} -body {
    set corner [dict get [kerf::corners::read $limits] ss]
    dict set corner vdd 1.62
    kerf::characterise::load [case char_ss.tcl] $corner
} -returnCodes error -match glob -result {characterisation cache *: made for another corner or limits file (rerun kerf characterise)}

test char-cache-round-trip {a cache written from parsed output loads back to the same figures} -body {
    set corner [dict get [kerf::corners::read $limits] tt]
    set devices [kerf::characterise::parse [slurp [case char_output_good.txt]]]
    set path [file join $work round_trip.tcl]
    set channel [open $path w]
    puts -nonewline $channel [kerf::characterise::cache_text $corner $devices]
    close $channel
    set loaded [dict get [kerf::characterise::load $path $corner] devices]
    set differences {}
    foreach kind {nfet pfet} {
        foreach length {0.15 0.18} {
            dict for {figure value} [dict get $devices $kind $length] {
                if {abs([dict get $loaded $kind $length $figure] / $value - 1.0) > 1e-5} {
                    lappend differences "$kind $length $figure"
                }
            }
        }
    }
    set differences
} -result {}

# Command refusals
test char-command-unknown-corner {kerf characterise of an unknown corner exits 1 naming the corners} -body {
    puts "   running kerf characterise --corner nosuch"
    lassign [run_kerf characterise --corner nosuch --dir [file join $work refused]] status output errors
    list $status [string trim $errors] [file exists [file join $work refused]]
} -result {1 {kerf characterise: no corner nosuch (corners: tt, ss, ff, sf, fs)} 0}

test char-command-no-corner {kerf characterise without a corner exits 1 with its usage} -body {
    lassign [run_kerf characterise --dir [file join $work refused]] status output errors
    list $status [string trim $errors]
} -result {1 {usage: kerf characterise --corner NAME|all ?--limits FILE? ?--dir DIRECTORY? ?--jobs N?}}

# One run at tt
test char-run-tt {kerf characterise at tt writes a cache that loads for tt} -body {
    puts "   running kerf characterise --corner tt (one ngspice run)"
    lassign [run_kerf characterise --corner tt --dir $work] status output errors
    if {$status != 0} {
        error "kerf characterise exited $status: $errors"
    }
    set corner [dict get [kerf::corners::read $limits] tt]
    set ::tt [dict get [kerf::characterise::load [file join $work tt.tcl] $corner] devices]
    list [lindex [split [string trim $output] \n] end] [dict keys $::tt]
} -match glob -result {{kerf characterise: wrote */tt.tcl} {nfet pfet res}}

test char-run-tt-drive-sense {the nfet carries more switching current and has the higher mobility at both lengths} -body {
    set order {}
    foreach length {0.15 0.18} {
        foreach figure {ieff ih mu} {
            lappend order [expr {[dict get $::tt nfet $length $figure] > [dict get $::tt pfet $length $figure]}]
        }
    }
    set order
} -result {1 1 1 1 1 1}

# Second path: a 4 um device at the ih bias point
# The ih figure is the drain current per micron at |Vgs| = Vdd and |Vds| = Vdd/2
# of a 2 um finger, so a 4 um finger at the same point must carry four times it.
test char-run-tt-second-path {ngspice gives ih of a 4 um nfet and pfet at L = 0.15 um within 3%} -body {
    set library [file join [kit_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no kit models at $library"
    }
    set geometry [kerf::characterise::geometry]
    set text "* ih of 4 um devices at tt 27 C\n"
    append text ".lib $library tt\n.temp 27\n"
    append text "Vsupply supply 0 1.8\n"
    append text "Vgn gn 0 1.8\nVdn dn 0 0.9\n"
    append text "Xn dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 $geometry\n"
    append text "Vgp gp 0 0\nVdp dp 0 0.9\n"
    append text "Xp dp gp supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 $geometry\n"
    append text ".control\nop\necho \"drain nfet \$&i(vdn)\"\necho \"drain pfet \$&i(vdp)\"\n.endc\n.end\n"
    puts "   running ngspice operating point of 4 um devices"
    set log [run_ngspice $work ih_4um $text]
    set result {}
    foreach kind {nfet pfet} {
        set simulated [expr {abs([logged $log "drain $kind"]) / 4.0}]
        set cached [dict get $::tt $kind 0.15 ih]
        set error [expr {$simulated / $cached - 1.0}]
        if {abs($error) > 0.03} {
            lappend result [format "%s: %.4g A/um simulated, %.4g A/um cached, %+.1f%%" $kind $simulated $cached [expr {$error * 100}]]
        } else {
            lappend result "$kind within 3%"
        }
    }
    set result
} -result {{nfet within 3%} {pfet within 3%}}

# Keep the scratch directory when a case failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}
# Figures of several corners
test char-figures-cached {figures gives each corner's devices and supply from its cache} -setup {
    set directory [scratch char-figures]
    file copy [case char_ss.tcl] [file join $directory ss.tcl]
} -body {
    set chars [kerf::characterise::figures [kerf::corners::read $limits] {ss} $directory]
    list [dict keys $chars] [dict get $chars ss vdd] [dict exists $chars ss char nfet 0.15 ieff]
} -cleanup {
    file delete -force $directory
} -result {ss 1.71 1}

test char-figures-missing {figures fails for a corner with no cache} -setup {
    set directory [scratch char-figures-missing]
    file copy [case char_ss.tcl] [file join $directory ss.tcl]
} -body {
    kerf::characterise::figures [kerf::corners::read $limits] {ss ff} $directory
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {no characterisation at */ff.tcl; run tclsh bin/kerf characterise --corner all}

cleanupTests

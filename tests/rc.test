# Corner extractions: style pick, merge, kerf extract and kerf wiring
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::rc
package require kerf::corners
package require kerf::size

set limits [file join $root signoff uwb_ring.limits.toml]

# Run bin/kerf with more environment, giving exit status and output
proc run_kerf_env {environment args} {
    set status 0
    set command [list env {*}$environment [info nameofexecutable] [file join $::root bin kerf] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# A stand-in magic on PATH that runs a shell body
proc stand_in_magic {name body} {
    set folder [scratch magic-$name]
    set path [file join $folder magic]
    kerf::run::spill $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    return $folder
}

# Capacitors of a merged netlist, as {a b farads} with farads rounded to aF
proc capacitors {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^Cw\d+ (\S+) (\S+) (\S+)$} $line -> a b farads]} {
            lappend result [list $a $b [format %.0f [expr {$farads * 1e18}]]]
        }
    }
    return [lsort $result]
}

# Style of each corner
test rc-style-ss {res and cap high give hrhc} -body {
    kerf::rc::style {name ss process ss vdd 1.71 temp 85 res high cap high}
} -result hrhc

test rc-style-ff {res and cap low give lrlc} -body {
    kerf::rc::style {name ff process ff vdd 1.89 temp -40 res low cap low}
} -result lrlc

test rc-style-mixed {res high with cap low gives hrlc, res low with cap high lrhc} -body {
    list [kerf::rc::style {name a res high cap low}] [kerf::rc::style {name b res low cap high}]
} -result {hrlc lrhc}

test rc-style-none {a corner that names neither gives the nominal style} -body {
    kerf::rc::style {name tt process tt vdd 1.8 temp 27}
} -result nominal

test rc-style-one-only {a corner that names res alone has no style} -body {
    kerf::rc::style {name odd res high}
} -returnCodes error -result {corner odd: Magic's sky130 tech file has no extraction style for res high and cap typical}

test rc-styles-limits {the specification's corners give hrhc at ss, lrlc at ff and nominal elsewhere} -body {
    kerf::rc::styles [kerf::corners::read $limits]
} -result {tt nominal ss hrhc ff lrlc sf nominal fs nominal}

test rc-styles-both-orders {each corner keeps its own style in either order of the list} -body {
    set ss {name ss res high cap high}
    set ff {name ff res low cap low}
    list [kerf::rc::styles [dict create ss $ss ff $ff]] [kerf::rc::styles [dict create ff $ff ss $ss]]
} -result {{ss hrhc ff lrlc} {ff lrlc ss hrhc}}

# Numbers and nodes
test rc-value-scales {values with and without a scale letter} -body {
    lmap word {0.5f 2 3e-15 1.5k 2meg} {format %.4g [kerf::rc::value $word]}
} -result {5e-16 2 3e-15 1500 2e+06}

test rc-value-garbled {a garbled value is an error} -body {
    kerf::rc::value 1.2x
} -returnCodes error -result {'1.2x' is not a number}

test rc-node-names {pieces and hash names} -body {
    list [kerf::rc::node a.t8] [kerf::rc::node a_567_1014#] [kerf::rc::name ring.n12] [kerf::rc::name VDD]
} -result {{a t8} {a_567_1014 {}} ring__n12 VDD}

test rc-quantile-both-orders {the piece at a share does not depend on the order of unequal pieces} -body {
    list [kerf::rc::quantile {a 0.25 b 0.75} 0.125] [kerf::rc::quantile {a 0.25 b 0.75} 0.375] \
        [kerf::rc::quantile {b 0.75 a 0.25} 0.625] [kerf::rc::quantile {b 0.75 a 0.25} 0.875]
} -result {a b b a}

# Reduction of the resistor network
test rc-reduce-series {a chain through an unkept node becomes one resistor} -body {
    kerf::rc::reduce {{A m 10.0} {m B 20.0}} {A 1 B 1}
} -result {{A B 30.0}}

test rc-reduce-parallel {parallel resistors are joined} -body {
    kerf::rc::reduce {{A B 10.0} {B A 10.0}} {A 1 B 1}
} -result {{A B 5.0}}

test rc-reduce-star {a star of three becomes a delta with the star-mesh values} -body {
    lmap resistor [kerf::rc::reduce {{m A 10.0} {m B 20.0} {m C 40.0}} {A 1 B 1 C 1}] {
        lassign $resistor a b ohms
        list $a $b [format %.3f $ohms]
    }
} -result {{A B 35.000} {A C 70.000} {B C 140.000}}

test rc-reduce-kept {a kept node stays} -body {
    kerf::rc::reduce {{A m 10.0} {m B 20.0}} {A 1 B 1 m 1}
} -result {{A m 10.0} {B m 20.0}}

# Merge of a lumped and a resistive extraction
test rc-merge-counts-once {the merged netlist holds the lumped capacitance once, on the pieces in proportion} -body {
    lassign [kerf::rc::merge [slurp [case rc_lumped.spice]] [slurp [case rc_resistive.spice]] test] text summary
    list [format %.3g [kerf::rc::capacitance $text merged]] \
        [format %.3g [dict get $summary to_substrate]] [format %.3g [dict get $summary between]] \
        [capacitors $text]
} -result {6.5e-15 5.5e-15 1e-15 {{OUT__t0 VSS 3000} {VCTRL__n0 VSS 500} {ring__t0 OUT__t0 250} {ring__t0 VSS 500} {ring__t1 OUT__t0 750} {ring__t1 VSS 1500}}}

test rc-merge-swapped-pieces {the pieces in the other order get the same shares} -body {
    lassign [kerf::rc::merge [slurp [case rc_lumped.spice]] [slurp [case rc_resistive_swapped.spice]] test] text
    capacitors $text
} -result {{OUT__t0 VSS 3000} {VCTRL__n0 VSS 500} {ring__t0 OUT__t0 250} {ring__t0 VSS 500} {ring__t1 OUT__t0 750} {ring__t1 VSS 1500}}

test rc-merge-resistive-twice {the resistive netlist alone holds the coupling twice} -body {
    format %.3g [kerf::rc::capacitance [slurp [case rc_resistive.spice]] resistive]
} -result 9.5e-15

test rc-merge-netlist {the merged netlist has the block's ports, its devices on pieces, and the star at ring.n0 as a delta} -body {
    lassign [kerf::rc::merge [slurp [case rc_lumped.spice]] [slurp [case rc_resistive.spice]] test] text summary
    set lines [split $text \n]
    list [lindex $lines 1] [lindex $lines 2] [lsearch -all -inline -glob $lines Rw*] [dict get $summary ohms]
} -result {{.subckt uwb_ring VDD VSS EN VCTRL OUT} {X0 ring__t0 EN__t0 VSS__t0 VSS__t1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15} {{Rw0 EN EN__t0 1} {Rw1 OUT OUT__t0 5} {Rw2 VCTRL VCTRL__n0 2} {Rw3 VDD VDD__t0 1} {Rw4 VSS VSS__t0 1} {Rw5 VSS__t0 VSS__t1 1} {Rw6 ring ring__t0 36.6667} {Rw7 ring ring__t1 55} {Rw8 ring__t0 ring__t1 110}} 71.0}

test rc-merge-device-missing {a resistive run without one of the devices is refused} -body {
    kerf::rc::merge [slurp [case rc_lumped.spice]] [slurp [case rc_resistive_no_x1.spice]] test
} -returnCodes error -result {the lumped extraction has 2 devices and the resistive one 1, not the same set}

test rc-merge-garbled {a garbled resistor value is refused} -body {
    kerf::rc::merge [slurp [case rc_lumped.spice]] [slurp [case rc_resistive_garbled.spice]] test
} -returnCodes error -result {resistive extraction: line 'R3 OUT OUT.t0 5x': '5x' is not a number}

test rc-merge-two-substrates {pieces that go to two substrate nets are refused} -body {
    kerf::rc::merge [slurp [case rc_lumped.spice]] [slurp [case rc_resistive_two_substrates.spice]] test
} -returnCodes error -result {the resistive extraction's pieces go to two substrate nets, VSS and VDD}

test rc-merge-empty {an empty netlist is refused} -body {
    kerf::rc::merge [slurp [case rc_lumped.spice]] {} test
} -returnCodes error -result {resistive extraction: 0 subcircuits, not one}

# Nominal extraction against a reference, at the 2% gate
test rc-agree-inside {a capacitance 1.9% over its reference passes the 2% gate} -body {
    format %.2f [kerf::rc::agree capacitance 1.019 1.0 2.0]
} -result 1.90

test rc-agree-past {a capacitance 2.1% over or under its reference fails the 2% gate} -body {
    list [catch {kerf::rc::agree capacitance 1.021 1.0 2.0} over] $over \
        [catch {kerf::rc::agree capacitance 0.979 1.0 2.0} under] $under
} -result {1 {capacitance is +2.10% off its reference, past 2%} 1 {capacitance is -2.10% off its reference, past 2%}}

test rc-agree-garbled {a reference of zero is refused} -body {
    kerf::rc::agree capacitance 1.0 0.0 2.0
} -returnCodes error -result {capacitance: the reference is 0.0}

# Bench deck and figures
test rc-deck {the bench follows its title line, the header and the netlist, unchanged} -body {
    kerf::rc::deck "* tune bench\n.param vc=0\n.end" /h/header.spice /n/uwb_ring.spice
} -result "* tune bench\n.include /h/header.spice\n.include /n/uwb_ring.spice\n.param vc=0\n.end"

test rc-deck-no-title {a bench without a title line is refused} -body {
    kerf::rc::deck ".param vc=0\n.end" h n
} -returnCodes error -result {the bench does not start with a title line}

test rc-figures {figure lines in order, other lines ignored} -body {
    kerf::rc::figures "supply 1.8 V\nf0_max_ghz = 3.2\npoint vctrl 0 V\ntuning_ratio = 1.21\n" log
} -result {f0_max_ghz 3.2 tuning_ratio 1.21}

test rc-figures-garbled {a figure that is not a number is refused} -body {
    kerf::rc::figures "f0_max_ghz = 3.2x\n" log
} -returnCodes error -result {log: figure f0_max_ghz is '3.2x', not a number}

test rc-figures-twice {a figure printed twice is refused} -body {
    kerf::rc::figures "t_first_ns = 0.3\nt_first_ns = 0.4\n" log
} -returnCodes error -result {log: figure t_first_ns is printed twice}

# kerf extract with a failing Magic
test rc-extract-magic-fails {a Magic that exits 1 ends kerf extract with its last line and exit 1} -body {
    puts "   running kerf extract with a stand-in magic that exits 1"
    set stub [stand_in_magic fails {echo "Error: no such style" >&2; exit 1}]
    set out [scratch rc-extract-fails]
    lassign [run_kerf_env [list PATH=$stub:$::env(PATH)] extract --style hrhc --gds [case rc_lumped.spice] --out $out] status output
    list $status [regexp {^kerf extract: Magic failed in the lumped run at style hrhc: Error: no such style \(see \S+extract.log\)$} [lindex [split $output \n] end]]
} -result {1 1}

test rc-extract-magic-silent {a Magic that exits 0 and writes nothing ends kerf extract with exit 1} -body {
    puts "   running kerf extract with a stand-in magic that writes nothing"
    set stub [stand_in_magic silent {exit 0}]
    set out [scratch rc-extract-silent]
    lassign [run_kerf_env [list PATH=$stub:$::env(PATH)] extract --style nominal --gds [case rc_lumped.spice] --out $out] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {kerf extract: Magic wrote no lumped netlist at style nominal: it printed nothing (see */nominal/lumped/extract.log)}}

test rc-extract-no-gds {a missing GDS ends kerf extract with exit 1} -body {
    set out [scratch rc-extract-no-gds]
    lassign [run_kerf_env {} extract --style nominal --gds [file join $out absent.gds] --out $out] status output
    list $status [string match "kerf extract: no GDS at *absent.gds: run make layout" $output]
} -result {1 1}

test rc-extract-unknown-style {an unknown style is refused} -body {
    lassign [run_kerf_env {} extract --style hrxx] status output
    list $status $output
} -result {1 {kerf extract: style 'hrxx' is none of nominal, hrhc, hrlc, lrhc, lrlc}}

# kerf wiring without its inputs
test rc-wiring-no-signoff {kerf wiring outside signoff says so} -body {
    lassign [run_kerf_env {SIGNOFF_CORNER= SIGNOFF_HEADER=} wiring] status output
    list $status $output
} -result {1 {kerf wiring: SIGNOFF_CORNER is not set; signoff runs this command as a bench}}

test rc-wiring-missing-extraction {kerf wiring without the corner extraction ends with exit 1} -body {
    set folder [scratch rc-wiring-missing]
    kerf::run::spill [file join $folder cells.spice] "* none\n"
    kerf::run::spill [file join $folder header.spice] "* none\n"
    lassign [run_kerf_env [list SIGNOFF_CORNER=ss SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_NETLIST=[file join $folder cells.spice] SIGNOFF_DIR=$folder] \
        wiring --extract [file join $folder absent]] status output
    list $status [string match "kerf wiring: no corner extraction at */absent/hrhc/uwb_ring.spice: run make extract" $output]
} -result {1 1}

test rc-wiring-unknown-corner {kerf wiring at a corner that the limits file lacks ends with exit 1} -body {
    set folder [scratch rc-wiring-corner]
    lassign [run_kerf_env [list SIGNOFF_CORNER=hot SIGNOFF_HEADER=h SIGNOFF_NETLIST=n SIGNOFF_DIR=$folder] wiring] status output
    list $status $output
} -result {1 {kerf wiring: no corner hot (corners: tt, ss, ff, sf, fs)}}

test rc-wiring-res-disagrees {kerf wiring where signoff's res is not the limits file's ends with exit 1} -body {
    set folder [scratch rc-wiring-res]
    lassign [run_kerf_env [list SIGNOFF_CORNER=ss SIGNOFF_RES=low SIGNOFF_HEADER=h SIGNOFF_NETLIST=n SIGNOFF_DIR=$folder] wiring] status output
    list $status $output
} -result {1 {kerf wiring: signoff runs corner ss with res low, and the limits file gives high}}

# kerf loss on the wiring bench's tune and burst logs
# Two hand-made runs: the schematic's tune and burst logs under spec/tune and
# spec/burst, the wiring bench's under spec/wiring/CORNER/wiring; the
# extracted run's f0 at ss is the good log's with f0 scaled by 0.7, and its
# burst figures at ss are the good log's times 1.4, 1.1 and 0.85.
proc loss_runs {name {drop {}}} {
    set folder [scratch loss-$name]
    set good [slurp [case size_tune_log_good.txt]]
    regsub -all {f0 (\S+) GHz} $good {f0 [expr {\1 * 0.7}] GHz} slow
    set slow [subst -nobackslashes -novariables $slow]
    set burst [slurp [case burst_log_good.txt]]
    foreach corner {tt ss ff sf fs} {
        foreach run {tune burst} text [list $good $burst] {
            file mkdir [file join $folder schematic spec $run $corner]
            kerf::run::spill [file join $folder schematic spec $run $corner run.log] $text
        }
        if {$corner eq $drop} continue
        file mkdir [file join $folder extracted spec wiring $corner wiring tune]
        kerf::run::spill [file join $folder extracted spec wiring $corner wiring tune run.log] \
            [expr {$corner eq "ss" ? $slow : $good}]
        file mkdir [file join $folder extracted spec wiring $corner wiring burst]
        kerf::run::spill [file join $folder extracted spec wiring $corner wiring burst run.log] \
            [expr {$corner eq "ss" ? [slow_burst $burst] : $burst}]
    }
    return $folder
}

# A burst log with its three figures times 1.4, 1.1 and 0.85
proc slow_burst {text} {
    foreach {name factor} {t_first_ns 1.4 start_spread_ps 1.1 energy_pj 0.85} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            error "no $name line in the burst log"
        }
        regsub -line "^$name = \\S+\$" $text "$name = [expr {$value * $factor}]" text
    }
    return $text
}

# Run kerf loss on a folder of loss_runs
proc run_loss {folder args} {
    puts [string trimright "   running kerf loss on [file tail $folder] $args"]
    return [run_kerf_env {} loss --schematic [file join $folder schematic] --extracted [file join $folder extracted] \
        --netlist [case loss_core.sp] --design "a hand-made case" --out [file join $folder loss.tcl] {*}$args]
}

test rc-loss-wiring-logs {kerf loss takes the extracted figures from the wiring bench's tune logs} -body {
    set folder [loss_runs good]
    lassign [run_kerf_env {} loss --schematic [file join $folder schematic] --extracted [file join $folder extracted] \
        --netlist [case loss_core.sp] --design "a hand-made case" --out [file join $folder loss.tcl]] status output
    set loss [kerf::size::read_loss [file join $folder loss.tcl] {tt ss ff sf fs}]
    set ss [dict get $loss corners ss low f0]
    set tt [dict get $loss corners tt low f0]
    list $status [format %.3f [expr {[dict get $ss schematic] / [dict get $ss extracted]}]] \
        [format %.3f [expr {[dict get $tt schematic] / [dict get $tt extracted]}]]
} -result {0 1.429 1.000}

test rc-loss-missing-wiring-log {kerf loss without the wiring bench's log at one corner exits 1 naming it} -body {
    set folder [loss_runs missing ff]
    lassign [run_kerf_env {} loss --schematic [file join $folder schematic] --extracted [file join $folder extracted] \
        --netlist [case loss_core.sp] --design "a hand-made case" --out [file join $folder loss.tcl]] status output
    list $status [string match "kerf loss: no extracted tune log for corner ff at */spec/wiring/ff/wiring/tune/run.log" $output] \
        [file exists [file join $folder loss.tcl]]
} -result {1 1 0}

test rc-loss-tune-logs {with --bench tune kerf loss takes the extracted figures from the tune bench's own logs} -body {
    set folder [scratch loss-tune]
    set good [slurp [case size_tune_log_good.txt]]
    regsub -all {f0 (\S+) GHz} $good {f0 [expr {\1 * 0.8}] GHz} slow
    set slow [subst -nobackslashes -novariables $slow]
    set burst [slurp [case burst_log_good.txt]]
    foreach corner {tt ss ff sf fs} {
        foreach view {schematic extracted} text [list $good [expr {$corner eq "ss" ? $slow : $good}]] {
            file mkdir [file join $folder $view spec tune $corner]
            kerf::run::spill [file join $folder $view spec tune $corner run.log] $text
            file mkdir [file join $folder $view spec burst $corner]
            kerf::run::spill [file join $folder $view spec burst $corner run.log] \
                [expr {$view eq "extracted" && $corner eq "ss" ? [slow_burst $burst] : $burst}]
        }
    }
    lassign [run_kerf_env {} loss --schematic [file join $folder schematic] --extracted [file join $folder extracted] \
        --bench tune --netlist [case loss_core.sp] --design "a hand-made case" --out [file join $folder loss.tcl]] status output
    set loss [kerf::size::read_loss [file join $folder loss.tcl] {tt ss ff sf fs}]
    set ss [dict get $loss corners ss low f0]
    list $status [format %.3f [expr {[dict get $ss schematic] / [dict get $ss extracted]}]] \
        [string match "*the tune bench of*nominal R and C at every corner*" [slurp [file join $folder loss.tcl]]]
} -result {0 1.250 1}

test rc-loss-burst-logs {kerf loss takes the burst figures from the schematic's burst logs and the wiring bench's} -body {
    set folder [loss_runs burst]
    lassign [run_loss $folder] status output
    set loss [kerf::size::read_loss [file join $folder loss.tcl] {tt ss ff sf fs}]
    set ratios {}
    foreach corner {ss tt} {
        foreach figure {t_first_ns start_spread_ps energy_pj} {
            set pair [dict get $loss corners $corner burst $figure]
            lappend ratios [format %.3f [expr {[dict get $pair schematic] / [dict get $pair extracted]}]]
        }
    }
    list $status $ratios [dict get $loss corners ss burst t_first_ns schematic]
} -result {0 {0.714 0.909 1.176 1.000 1.000 1.000} 0.218095}

test rc-loss-tune-burst-logs {with --bench tune kerf loss takes the extracted burst figures from the burst bench's own logs} -body {
    set folder [scratch loss-tune-burst]
    set burst [slurp [case burst_log_good.txt]]
    foreach corner {tt ss ff sf fs} {
        foreach view {schematic extracted} {
            foreach run {tune burst} text [list [slurp [case size_tune_log_good.txt]] \
                    [expr {$view eq "extracted" && $corner eq "ss" ? [slow_burst $burst] : $burst}]] {
                file mkdir [file join $folder $view spec $run $corner]
                kerf::run::spill [file join $folder $view spec $run $corner run.log] $text
            }
        }
    }
    lassign [run_loss $folder --bench tune] status output
    set loss [kerf::size::read_loss [file join $folder loss.tcl] {tt ss ff sf fs}]
    set pair [dict get $loss corners ss burst t_first_ns]
    list $status [format %.3f [expr {[dict get $pair schematic] / [dict get $pair extracted]}]]
} -result {0 0.714}

test rc-loss-burst-not-found {kerf loss on a burst log whose first crossing was not found exits 1 and writes nothing} -body {
    set folder [loss_runs not-found]
    file copy -force [case burst_log_not_found.txt] [file join $folder extracted spec wiring ff wiring burst run.log]
    lassign [run_loss $folder] status output
    list $status [string match "kerf loss: */spec/wiring/ff/wiring/burst/run.log: first crossing not found, so the burst figures give no loss" $output] \
        [file exists [file join $folder loss.tcl]]
} -result {1 1 0}

test rc-loss-burst-not-found-schematic {kerf loss on a schematic burst log whose first crossing was not found exits 1} -body {
    set folder [loss_runs not-found-schematic]
    file copy -force [case burst_log_not_found.txt] [file join $folder schematic spec burst sf run.log]
    lassign [run_loss $folder] status output
    list $status [string match "kerf loss: */schematic/spec/burst/sf/run.log: first crossing not found, *" $output]
} -result {1 1}

test rc-loss-missing-burst-log {kerf loss without the schematic burst log at one corner exits 1 naming it} -body {
    set folder [loss_runs missing-burst]
    file delete [file join $folder schematic spec burst tt run.log]
    lassign [run_loss $folder] status output
    list $status [string match "kerf loss: no schematic burst log for corner tt at */schematic/spec/burst/tt/run.log" $output] \
        [file exists [file join $folder loss.tcl]]
} -result {1 1 0}

test rc-loss-burst-no-energy {kerf loss on a burst log without its energy exits 1 naming the figure} -body {
    set folder [loss_runs no-energy]
    file copy -force [case burst_log_missing.txt] [file join $folder extracted spec wiring fs wiring burst run.log]
    lassign [run_loss $folder] status output
    list $status [string match "kerf loss: */spec/wiring/fs/wiring/burst/run.log: no energy_pj in the run's output" $output]
} -result {1 1}

test rc-loss-burst-garbled {kerf loss on a burst log with a garbled figure exits 1} -body {
    set folder [loss_runs garbled]
    file copy -force [case burst_log_garbled.txt] [file join $folder schematic spec burst ss run.log]
    lassign [run_loss $folder] status output
    list $status [string match "kerf loss: */schematic/spec/burst/ss/run.log: t_first_ns = '0.21.8095' is not a number" $output]
} -result {1 1}

test rc-loss-bad-bench {kerf loss with a bench other than wiring or tune prints its usage and exits 1} -body {
    lassign [run_kerf_env {} loss --schematic a --extracted b --netlist c --design d --bench burst] status output
    list $status [string match "usage: kerf loss *" $output]
} -result {1 1}

# Out-of-reach line, against a hand calculation
# 3.1 GHz times 1.4026 times 1.02 is 4.435 GHz; 4.233 GHz is 4.56% short.
test rc-size-out-of-reach {the out-of-reach line gives the target, the loss factor and the shortfall} -body {
    kerf::size::out_of_reach f0_max ss 4.435e9 3.1 4.233e9 6.99 0.28 "scale: equation error"
} -result {out of reach: f0_max at ss needs 4.435 GHz on the schematic (the limit 3.1 times 1.403 for the extraction loss at ss, with a 2% margin); the best point, scale 6.990 um and fraction 0.280, gives 4.233 GHz, 4.6% short, and the refinement stopped on: scale: equation error}

# The project's nominal extraction against signoff's own netlist
# This needs the block's GDS (make layout) and runs Magic, signoff's pex
# and four one-point transients at ss.
set gds [file join $root build gds uwb_ring.gds]
set work [scratch rc-nominal]

test rc-nominal-extract {kerf extract writes the nominal extraction of the block} -body {
    puts "   running kerf extract --style nominal on [file tail $gds]"
    lassign [run_kerf_env {} extract --style nominal --gds $gds --out [file join $work extract]] status output
    list $status [file exists [file join $work extract nominal uwb_ring.spice]]
} -result {0 1}

test rc-nominal-signoff-pex {signoff's pex writes its own netlist of the same GDS} -body {
    puts "   running signoff run --only pex"
    set here [pwd]
    cd $root
    set failed [catch {exec signoff run signoff/uwb_ring.toml --only pex --out [file join $work signoff] 2>@1} output]
    cd $here
    list $failed [file exists [file join $work signoff netlists uwb_ring.spice]]
} -result {0 1}

# f0 at ss at the low end of the tuning range, from one deck for every netlist
proc f0_at_ss {netlist label} {
    set corner [kerf::corners::get [kerf::corners::read $::limits] ss]
    set folder [file join $::work f0-$label]
    file mkdir $folder
    kerf::run::spill [file join $folder points.sp] \
        [kerf::size::deck $corner {low} [kit_root] sky130A {} $netlist uwb_ring]
    return [list $label $folder [file join $folder points.sp]]
}

# The raw resistive netlist, as a subcircuit that the deck can take
proc as_block {resistive} {
    set text [slurp $resistive]
    regsub -line {^\.subckt \S+ .*$} $text {.subckt uwb_ring VDD VSS EN VCTRL OUT} text
    set path [file join $::work resistive_raw.spice]
    kerf::run::spill $path $text
    return $path
}

set nominal [file join $work extract nominal uwb_ring.spice]
set reference [file join $work signoff netlists uwb_ring.spice]
set raw [file join $work extract nominal resistive resistive.spice]
set f0 {}

test rc-nominal-runs {the deck runs at ss on the project's, signoff's and the raw resistive netlist} -body {
    puts "   running f0 at ss on three netlists"
    set logs [kerf::run::logs [list [f0_at_ss $nominal project] [f0_at_ss $reference signoff] \
        [f0_at_ss [as_block $raw] raw]] 3]
    dict for {label text} $logs {
        dict set f0 $label [dict get [kerf::size::parse_points $text {low}] low f0]
    }
    lmap label {project signoff raw} {expr {[dict get $f0 $label] > 1e9}}
} -result {1 1 1}

test rc-nominal-capacitance {the nominal extraction holds signoff's summed capacitance within 2%} -body {
    set error [kerf::rc::compare [slurp $nominal] [slurp $reference] project signoff]
    puts [format "   summed capacitance %+.2f%% against signoff's netlist" $error]
    expr {abs($error) <= 2.0}
} -result 1

test rc-nominal-f0 {the nominal extraction runs within 1.5% of signoff's netlist in f0 at ss} -body {
    set error [kerf::rc::agree f0 [dict get $f0 project] [dict get $f0 signoff] 1.5]
    puts [format "   f0 at ss %.4f GHz against %.4f GHz, %+.2f%%" [expr {[dict get $f0 project] / 1e9}] \
        [expr {[dict get $f0 signoff] / 1e9}] $error]
    expr {abs($error) <= 1.5}
} -result 1

test rc-raw-capacitance-fails {the raw resistive netlist, which counts coupling twice, fails the capacitance gate} -body {
    set farads [kerf::rc::capacitance [slurp $raw] raw]
    set error [expr {($farads - [kerf::rc::capacitance [slurp $reference] signoff]) / [kerf::rc::capacitance [slurp $reference] signoff] * 100}]
    puts [format "   raw resistive netlist %+.1f%% in capacitance" $error]
    list [catch {kerf::rc::agree capacitance $farads [kerf::rc::capacitance [slurp $reference] signoff] 2.0}] [expr {$error > 40}]
} -result {1 1}

test rc-raw-f0-fails {the raw resistive netlist fails the f0 gate, slower than signoff's} -body {
    set error [expr {([dict get $f0 raw] - [dict get $f0 signoff]) / [dict get $f0 signoff] * 100}]
    puts [format "   raw resistive netlist f0 %+.2f%%" $error]
    list [catch {kerf::rc::agree f0 [dict get $f0 raw] [dict get $f0 signoff] 1.5}] [expr {$error < 0}]
} -result {1 1}

cleanupTests

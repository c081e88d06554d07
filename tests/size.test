# Equation sizing, refinement and kerf size
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::characterise
package require kerf::size

set limits [file join $root signoff uwb_ring.limits.toml]
set corner_names [dict keys [kerf::corners::read $limits]]
set topology [kerf::sizes::topology [file join $root variants inverter_pmos.tcl]]

# Make an empty scratch directory under build/tests-sizing/
proc sizing_scratch {name} {
    set directory [file join $::root build tests-sizing $name-[pid]]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# Run bin/kerf of another project root, giving exit status, stdout and stderr
proc run_copy {copy args} {
    set status 0
    set command [list [info nameofexecutable] [file join $copy bin kerf] {*}$args]
    if {[catch {exec {*}$command 2> [file join $copy errors.txt]} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output [slurp [file join $copy errors.txt]]]
}

# Give a number to four places, so a test reads as a hand figure
proc four {value} {
    return [format %.4g $value]
}

# Figures by corner and end with the tuning ratio of sf and ff given
proc ratio_figures {ratio_sf ratio_ff} {
    set figures {}
    foreach corner {sf ff} ratio [list $ratio_sf $ratio_ff] {
        dict set figures $corner low [dict create f0 [expr {4.0e9 * $ratio}] vpp 1.2 out 1.5]
        dict set figures $corner high [dict create f0 4.0e9 vpp 1.7 out 1.6]
    }
    return $figures
}

# Worst slack and its corner, rounded
proc worst_row {slacks row} {
    lassign [dict get $slacks $row] slack corner
    return [list [format %.4f $slack] $corner]
}

# Design point with its slacks
proc point {scale fraction f0 ratio} {
    return [dict create scale $scale fraction $fraction \
        slacks [dict create f0_max [list $f0 ss] tuning_ratio [list $ratio sf]]]
}

# Device lines of a netlist: instance, nets, model, L and W
proc device_lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set devices {}
    foreach line $joined {
        if {[string match -nocase .subckt* $line]} {
            lappend devices [join $line]
        }
        if {![string match -nocase x* $line]} continue
        if {![regexp {\mL=(\S+)} $line -> length] || ![regexp {\mW=(\S+)} $line -> width]} {
            error "netlist line '$line' has no L or W"
        }
        lappend devices [join [list {*}[lrange $line 0 5] L=$length W=[format %.6g $width]]]
    }
    return [lsort $devices]
}

set work [sizing_scratch size]

# Fingers
test size-fingers-edges {2.5 um is one finger, 2.51 um two, 0.2 um the least finger} -body {
    lmap width {2.5 2.51 0.2 0.42 7.5 7.51} {
        lassign [kerf::size::fingers $width] total count
        list [four $total] $count
    }
} -result {{2.5 1} {2.52 2} {0.42 1} {0.42 1} {7.5 3} {7.52 4}}

# Hand figure: s1_n of 3.4 um is two fingers of 1.7 um, so a foot of
# 13.7 um takes round(13.7 / 1.7) = 8 fingers of 1.7 um, 13.6 um in all.
test size-assemble-foot-fingers {the stage-1 foot is drawn in fingers of s1_n's width} -body {
    set widths [dict create s1_n 3.4 s1_foot 13.7]
    dict for {name spec} [dict get $topology devices] {
        if {![dict exists $widths $name] && ![dict exists $topology fixed $name]} {
            dict set widths $name 2.0
        }
    }
    set sizes [kerf::size::assemble $topology inverter_pmos $widths]
    list [dict get $sizes devices s1_n] [dict get $sizes devices s1_foot]
} -result {{w 3.4 l 0.15 nf 2} {w 13.6 l 0.15 nf 8}}

test size-fingers-bounds {every width from 0.05 to 40 um gives fingers of 0.42 to 2.5 um and at least the width} -body {
    set misses {}
    for {set step 5} {$step <= 4000} {incr step} {
        set width [expr {$step / 100.0}]
        lassign [kerf::size::fingers $width] total count
        set finger [expr {$total / $count}]
        if {$finger > 2.5 + 1e-9 || $finger < 0.42 - 1e-9 || $total < $width - 1e-9} {
            lappend misses "$width: $total over $count"
        }
    }
    set misses
} -result {}

# Worst corner of a row
set ratio_targets {tuning_ratio {sf 1.16 ff 1.16}}

test size-slacks-sf-worse {sf under ff gives the sf slack as the worst} -body {
    worst_row [kerf::size::slacks [ratio_figures 1.15 1.18] $ratio_targets] tuning_ratio
} -result {-0.0086 sf}

test size-slacks-ff-worse {ff under sf gives the ff slack as the worst} -body {
    worst_row [kerf::size::slacks [ratio_figures 1.18 1.15] $ratio_targets] tuning_ratio
} -result {-0.0086 ff}

test size-slacks-f0 {f0_max at ss is the low end figure over its target} -body {
    set figures [dict create ss [dict create low {f0 4.1e9 vpp 1.2 out 1.5} high {f0 3.6e9 vpp 1.7 out 1.6}]]
    worst_row [kerf::size::slacks $figures {f0_max {ss 4.0e9}}] f0_max
} -result {0.0250 ss}

test size-slacks-missing-end {a corner with no low end figures is refused} -body {
    set figures [ratio_figures 1.15 1.18]
    dict unset figures ff low
    kerf::size::slacks $figures $ratio_targets
} -returnCodes error -result {no figures at corner ff, low end of the tuning range}

# Next value of a scalar
test size-next-inside-band {a step to 4.99 from an origin of 4 is taken with no error} -body {
    lassign [kerf::size::next_value {{4.0 -0.10}} 0.02 [expr {0.12 / 0.99}] 4.0] value how error
    list [four $value] $how $error
} -result {4.99 equations {}}

test size-next-over-band {a step to 5.01 from an origin of 4 is clamped to 5 with an equation error} -body {
    lassign [kerf::size::next_value {{4.0 -0.10}} 0.02 [expr {0.12 / 1.01}] 4.0] value how error
    list [four $value] $how $error
} -result {5 equations {equation error: the step asks for 5.01, over 125% of the equations' 4}}

test size-next-inside-band-low {a step to 3.01 from an origin of 4 is taken with no error} -body {
    lassign [kerf::size::next_value {{4.0 0.20}} 0.02 [expr {0.18 / 0.99}] 4.0] value how error
    list [four $value] $how $error
} -result {3.01 equations {}}

test size-next-under-band {a step to 2.99 from an origin of 4 is clamped to 3 with an equation error} -body {
    lassign [kerf::size::next_value {{4.0 0.20}} 0.02 [expr {0.18 / 1.01}] 4.0] value how error
    list [four $value] $how $error
} -result {3 equations {equation error: the step asks for 2.99, under 75% of the equations' 4}}

test size-next-secant {two points either side of the aim give the secant between them, not the equations' step} -body {
    lassign [kerf::size::next_value {{4.0 -0.10} {4.5 0.10}} 0.02 1.0 4.0] value how error
    list [four $value] $how $error
} -result {4.3 secant {}}

test size-next-both-under {two points both under the aim give the equations' step from the last, not a secant} -body {
    lassign [kerf::size::next_value {{4.0 -0.10} {4.5 -0.05}} 0.02 0.5 4.0] value how error
    list [four $value] $how $error
} -result {4.64 equations {}}

test size-next-both-over {two points both over the aim give the equations' step from the last, not a secant} -body {
    lassign [kerf::size::next_value {{4.0 0.30} {4.5 0.10}} 0.02 0.5 4.0] value how error
    list [four $value] $how $error
} -result {4.34 equations {}}

test size-next-closest-bracket {the secant takes the bracketing pair nearest the last point and stays between them} -body {
    lassign [kerf::size::next_value {{4.0 -0.10} {4.8 0.20} {4.4 0.05}} 0.02 1.0 4.0] value how error
    list [four $value] $how [expr {$value > 4.0 && $value < 4.4}]
} -result {4.32 secant 1}

test size-next-no-slope {no bracket and a flat equation slope give no step} -body {
    kerf::size::next_value {{4.0 -0.10}} 0.02 0.0 4.0
} -result {{} {the equations give no slope}}

test size-next-on-measured {a step clamped onto a measured point gives no step and keeps the equation error} -body {
    kerf::size::next_value {{4.0 -0.20} {5.0 -0.10}} 0.02 0.01 4.0
} -result {{} {equation error: the step asks for 17, over 125% of the equations' 4}}

# Chosen point
test size-choose-smallest-meeting {of two points that meet every row the narrower is chosen, in both orders} -body {
    list [kerf::size::choose [list [point 5.0 0.30 0.01 0.002] [point 4.5 0.30 0.03 0.004]]] \
        [kerf::size::choose [list [point 4.5 0.30 0.03 0.004] [point 5.0 0.30 0.01 0.002]]]
} -result {1 0}

test size-choose-least-short {of two short points the less short is chosen, in both orders} -body {
    list [kerf::size::choose [list [point 4.0 0.30 -0.05 0.002] [point 5.0 0.30 -0.02 0.004]]] \
        [kerf::size::choose [list [point 5.0 0.30 -0.02 0.004] [point 4.0 0.30 -0.05 0.002]]]
} -result {1 0}

test size-choose-meeting-over-short {a point that meets every row is chosen over a narrower short one, in both orders} -body {
    list [kerf::size::choose [list [point 4.0 0.30 -0.001 0.002] [point 6.0 0.30 0.0 0.004]]] \
        [kerf::size::choose [list [point 6.0 0.30 0.0 0.004] [point 4.0 0.30 -0.001 0.002]]]
} -result {1 0}

test size-choose-smaller-fraction {at equal scale the smaller fraction is chosen, in both orders} -body {
    list [kerf::size::choose [list [point 5.0 0.35 0.01 0.002] [point 5.0 0.31 0.01 0.002]]] \
        [kerf::size::choose [list [point 5.0 0.31 0.01 0.002] [point 5.0 0.35 0.01 0.002]]]
} -result {1 0}

# Extraction loss and targets
test size-loss-good {a loss file with every corner is read} -body {
    set loss [kerf::size::read_loss [case loss_file_good.tcl] $corner_names]
    list [dict get $loss wiring] [dict keys [dict get $loss corners]] [dict get $loss corners ss low f0]
} -result {8.0e-15 {tt ss ff sf fs} {schematic 4.2 extracted 3.3}}

test size-loss-garbled {a loss file that is not a Tcl dict is refused} -body {
    kerf::size::read_loss [case loss_file_garbled.tcl] $corner_names
} -returnCodes error -match glob -result {extraction loss file */loss_file_garbled.tcl: not a Tcl dict}

test size-loss-bad-value {a loss figure that is not a number is refused} -body {
    kerf::size::read_loss [case loss_file_bad_value.tcl] $corner_names
} -returnCodes error -match glob -result {extraction loss file *: corner ss low vpp extracted is '1.4x', not a positive number}

test size-loss-missing-figure {a loss file missing one figure is refused} -body {
    kerf::size::read_loss [case loss_file_missing_figure.tcl] $corner_names
} -returnCodes error -match glob -result {extraction loss file *: corner sf has no schematic out at the high end}

test size-loss-missing-corner {a loss file missing a corner of the limits file is refused} -body {
    kerf::size::read_loss [case size_missing_corner.tcl] $corner_names
} -returnCodes error -match glob -result {extraction loss file *size_missing_corner.tcl*fs*}

test size-loss-missing {a missing loss file is refused} -body {
    kerf::size::read_loss [case loss_file_absent.tcl] $corner_names
} -returnCodes error -match glob -result {extraction loss file */loss_file_absent.tcl: not found}

test size-loss-burst-good {the burst figures of each corner are read with the tune figures} -body {
    set loss [kerf::size::read_loss [case loss_file_good.tcl] $corner_names]
    list [dict get $loss corners ss burst t_first_ns] [dict keys [dict get $loss corners tt]]
} -result {{schematic 0.35 extracted 0.49} {low high burst}}

test size-loss-no-burst {a loss file without the burst figures is refused} -body {
    kerf::size::read_loss [case loss_file_no_burst.tcl] $corner_names
} -returnCodes error -match glob -result {extraction loss file */loss_file_no_burst.tcl: corner tt has no burst figures (make loss writes them)}

test size-loss-bad-burst {a burst figure that is not a number is refused} -body {
    kerf::size::read_loss [case loss_file_bad_burst.tcl] $corner_names
} -returnCodes error -match glob -result {extraction loss file *: corner ss burst t_first_ns extracted is '0.4g9', not a positive number}

test size-loss-zero-burst {a start spread of 0 ps, which gives no ratio, is refused} -body {
    kerf::size::read_loss [case loss_file_zero_burst.tcl] $corner_names
} -returnCodes error -match glob -result {extraction loss file *: corner sf burst start_spread_ps schematic is '0', not a positive number}

test size-loss-missing-burst-figure {a loss file missing one burst figure is refused} -body {
    kerf::size::read_loss [case loss_file_missing_burst_figure.tcl] $corner_names
} -returnCodes error -match glob -result {extraction loss file *: corner ff has no schematic energy_pj in its burst figures}

# Burst bench logs
test size-burst-log-good {the three burst figures are read from a burst log} -body {
    kerf::size::parse_burst_log [slurp [case burst_log_good.txt]] good
} -result {t_first_ns 0.218095 start_spread_ps 13.225 energy_pj 8.77607}

test size-burst-log-not-found {a burst log whose first crossing was not found is refused} -body {
    kerf::size::parse_burst_log [slurp [case burst_log_not_found.txt]] stopped
} -returnCodes error -result {stopped: first crossing not found, so the burst figures give no loss}

test size-burst-log-missing {a burst log without its energy is refused} -body {
    kerf::size::parse_burst_log [slurp [case burst_log_missing.txt]] missing
} -returnCodes error -result {missing: no energy_pj in the run's output}

test size-burst-log-zero {a burst log with a start spread of 0 ps is refused} -body {
    set text [string map {{start_spread_ps = 13.225} {start_spread_ps = 0}} [slurp [case burst_log_good.txt]]]
    kerf::size::parse_burst_log $text zero
} -returnCodes error -result {zero: start_spread_ps = 0.0, not a positive number}

test size-targets-f0 {f0_max at ss is raised by schematic over extracted and its margin} -body {
    set loss [kerf::size::read_loss [case loss_file_good.tcl] $corner_names]
    set targets [kerf::size::targets [kerf::corners::limits $limits] $loss {f0_max}]
    set hand [expr {3.1e9 * 4.2 / 3.3 * 1.02}]
    list [four $hand] [four [dict get $targets f0_max ss]] [expr {[dict get $targets f0_max ss] > 3.1e9}]
} -result {4.024e+09 4.024e+09 1}

test size-targets-ratio {the tuning ratio at sf is raised by the schematic ratio over the extracted one} -body {
    set loss [kerf::size::read_loss [case loss_file_good.tcl] $corner_names]
    set targets [kerf::size::targets [kerf::corners::limits $limits] $loss {tuning_ratio}]
    set hand [expr {1.15 * (5.2 / 4.4) / (4.0 / 3.4) * 1.01}]
    list [four $hand] [four [dict get $targets tuning_ratio sf]] [dict keys [dict get $targets tuning_ratio]]
} -result {1.167 1.167 {sf ff}}

test size-targets-missing-corner {targets from a loss file without fs are refused} -body {
    set loss [kerf::size::read_loss [case size_missing_corner.tcl] {ss sf ff}]
    kerf::size::targets [kerf::corners::limits $limits] $loss {f0_max vpp_floor}
} -returnCodes error -result {the extraction loss has no corner fs}

test size-targets-unknown-row {a row with no lower limit is refused} -body {
    kerf::size::targets [kerf::corners::limits $limits] [kerf::size::read_loss [case loss_file_good.tcl] $corner_names] {start_repeat}
} -returnCodes error -result {the specification has no lower limit for row start_repeat}

# Tune bench logs
test size-tune-log-good {the lowest and highest control voltages give the two ends, in any order} -body {
    kerf::size::parse_tune_log [slurp [case size_tune_log_good.txt]]
} -result {low {f0 4.17485 vpp 1.50697 out 1.32832} high {f0 3.51981 vpp 1.6982 out 1.62309}}

test size-tune-log-stopped {a stopped end gives f0 0} -body {
    dict get [kerf::size::parse_tune_log [slurp [case size_tune_log_stopped.txt]]] low
} -result {f0 0 vpp 0.0412 out 0.0031}

test size-tune-log-garbled {a point line in another unit is refused} -body {
    kerf::size::parse_tune_log [slurp [case size_tune_log_garbled.txt]]
} -returnCodes error -result {tune log line 'point vctrl 0.855 V f0 3540.75 MHz vpp 1.6824 V out 1.6165 V' is not a point line}

test size-tune-log-bad-number {a point line holding a value that is not a number is refused} -body {
    kerf::size::parse_tune_log [slurp [case size_tune_log_bad_number.txt]]
} -returnCodes error -result {tune log line 'point vctrl 1.71 V f0 3.51981 GHz vpp 1.69.82 V out 1.62309 V' holds '1.69.82', not a number}

test size-tune-log-infinite {a point line holding INF is refused} -body {
    kerf::size::parse_tune_log [slurp [case size_tune_log_infinite.txt]]
} -returnCodes error -match glob -result {tune log line 'point vctrl 0 V f0 INF GHz *' holds 'INF', not a number}

test size-tune-log-one-point {a log with one point is refused} -body {
    kerf::size::parse_tune_log [slurp [case size_tune_log_one_point.txt]]
} -returnCodes error -result {tune log has 1 point lines, not both ends of the range}

# Binding-point output
test size-points-good {a finished run gives the figures of each end} -body {
    kerf::size::parse_points "point low f0 4.1e9 vpp 1.3 out 1.2\npoint high f0 3.6e9 vpp 1.7 out 1.6\npoints done\n" {low high}
} -result {low {f0 4100000000.0 vpp 1.3 out 1.2} high {f0 3600000000.0 vpp 1.7 out 1.6}}

test size-points-no-done {output without points done is refused} -body {
    kerf::size::parse_points "point low f0 4.1e9 vpp 1.3 out 1.2\npoint high f0 3.6e9 vpp 1.7 out 1.6\n" {low high}
} -returnCodes error -result {binding-point output has no end line; the run did not finish}

test size-points-missing-end {output without an end it was asked for is refused} -body {
    kerf::size::parse_points "point low f0 4.1e9 vpp 1.3 out 1.2\npoints done\n" {low high}
} -returnCodes error -result {binding-point output has no high end}

test size-points-garbled {a point line with a value that is not a number is refused} -body {
    kerf::size::parse_points "point low f0 4.1e9 vpp 1.3x out 1.2\npoints done\n" {low}
} -returnCodes error -result {binding-point line 'point low f0 4.1e9 vpp 1.3x out 1.2': vpp '1.3x' is not a number}

test size-points-nan {a point line holding NaN is refused} -body {
    kerf::size::parse_points "point low f0 4.1e9 vpp NaN out 1.2\npoints done\n" {low}
} -returnCodes error -match glob -result *

# ngspice prints an overflow as INF, which Tcl reads as a double
test size-points-infinite {a point line holding INF is refused} -body {
    kerf::size::parse_points "point low f0 INF vpp 1.3 out 1.2\npoints done\n" {low}
} -returnCodes error -match glob -result {binding-point line *: f0 'INF' is not a number}

# Wiring of an extracted netlist
test size-wiring-pieces {each node sums its own and its pieces' capacitors, not a or ab} -body {
    four [kerf::size::wiring [slurp [case size_wiring.spice]] {a b ring}]
} -result 4.333e-15

test size-wiring-one-node {node a alone sums a and a__ pieces only} -body {
    four [kerf::size::wiring [slurp [case size_wiring.spice]] {a}]
} -result 3e-15

test size-wiring-missing-node {a node with no capacitor is refused} -body {
    kerf::size::wiring [slurp [case size_wiring.spice]] {a b ring dly1}
} -returnCodes error -result {extracted netlist has no capacitance on node dly1}

test size-wiring-garbled {a capacitor value that is not a number is refused} -body {
    kerf::size::wiring [slurp [case size_wiring_garbled.spice]] {a b ring}
} -returnCodes error -result {extracted netlist line 'Cw1 b VSS 2f': value '2f' is not a number}

# Subcircuit against the xschem netlist
test size-subckt-netlist {the subcircuit of the committed sizes has the device lines of the xschem netlist} -body {
    set netlist [file join $root build netlist uwb_ring.spice]
    if {![file isfile $netlist]} {
        error "no netlist at $netlist, run make netlist first"
    }
    set winner [string trim [slurp [file join $root designs winner]]]
    set block [kerf::sizes::topology [file join $root variants $winner.tcl]]
    set sizes [kerf::sizes::read [file join $root designs uwb_ring.sizes] $block]
    set ours [device_lines [kerf::size::subckt uwb_ring $block $sizes]]
    set theirs [device_lines [slurp $netlist]]
    set missing {}
    foreach line $ours {
        if {$line ni $theirs} {
            lappend missing "subckt only: $line"
        }
    }
    foreach line $theirs {
        if {$line ni $ours} {
            lappend missing "netlist only: $line"
        }
    }
    list [expr {[llength $ours] > 29}] [expr {[llength $ours] == [llength $theirs]}] $missing
} -result {1 1 {}}

# Command refusals
test size-command-unknown-variant {kerf size of an unknown variant exits 1 naming the topology file} -body {
    puts "   running kerf size nosuch"
    lassign [run_kerf size nosuch --out [file join $work nosuch.sizes]] status output errors
    list $status [string trim $errors] [file exists [file join $work nosuch.sizes]]
} -match glob -result {1 {kerf size: topology file */variants/nosuch.tcl: not found} 0}

test size-command-ngspice-failure {kerf size ends with exit 1 when ngspice can't load the kit} -setup {
    set saved_root [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $work nokit_root]
} -body {
    puts "   running kerf size inverter_pmos with no kit under PDK_ROOT"
    set out [file join $work no_kit.sizes]
    lassign [run_kerf size inverter_pmos --refine 0 --char [file join $work no_kit_char] \
        --work [file join $work no_kit_run] --out $out] status output errors
    list $status [string match "kerf size: *" [string trim $errors]] [file exists $out]
} -cleanup {
    unset ::env(PDK_ROOT)
    array set ::env $saved_root
} -result {1 1 0}

test size-command-missing-corner {kerf size with a loss file without fs exits 1 and writes nothing} -body {
    puts "   running kerf size inverter_pmos with a loss file missing fs"
    set out [file join $work missing_corner.sizes]
    lassign [run_kerf size inverter_pmos --loss [case size_missing_corner.tcl] --refine 0 \
        --char [file join $work char] --work [file join $work run] --out $out] status output errors
    list $status [string map [list $::root ROOT] [string trim $errors]] [file exists $out]
} -result {1 {kerf size: extraction loss file ROOT/tests/cases/size_missing_corner.tcl: no corner fs} 0}

# Characterised corners
test size-characterise {kerf characterise writes the four corners that the binding points use} -body {
    puts "   running kerf characterise --corner {ss ff sf fs} (four ngspice runs, two at a time)"
    set directory [file join $work char]
    lassign [run_kerf characterise --corner {ss ff sf fs} --dir $directory --jobs 2] status output errors
    if {$status != 0} {
        error "kerf characterise exited $status: $errors"
    }
    set corners [kerf::corners::read $limits]
    set ::chars {}
    foreach name {ss ff sf fs} {
        set cache [kerf::characterise::load [file join $directory $name.tcl] [dict get $corners $name]]
        dict set ::chars $name [dict create char [dict get $cache devices] vdd [dict get $corners $name vdd]]
    }
    dict keys $::chars
} -result {ss ff sf fs}

# Refinement with a stand-in evaluator
# The stand-in returns figures whose slacks follow a known response to scale
# and fraction, for the binding points of the targets below, so no ngspice runs.
set fake_targets {f0_max {ss 4.0e9} vpp_floor {fs 0.93} out_swing {ff 0.81 fs 0.84} tuning_ratio {sf 1.16 ff 1.16}}

proc fake_evaluate {response count scale fraction label {targets {}}} {
    lappend ::calls $label
    lassign [{*}$response $scale $fraction] ratio_slack f0_slack
    set figures {}
    dict for {corner ends} [kerf::size::needed $::fake_targets] {
        foreach end $ends {
            dict set figures $corner $end [dict create f0 4.0e9 vpp 1.2 out 1.5]
        }
    }
    dict set figures ss low f0 [expr {4.0e9 * (1.0 + $f0_slack)}]
    dict set figures sf low f0 [expr {4.0e9 * 1.16 * (1.0 + $ratio_slack)}]
    dict set figures ff low f0 [expr {4.0e9 * 1.16 * (1.0 + $ratio_slack + 0.001)}]
    return [list $figures $count]
}

# Slacks linear in both scalars
proc linear_response {scale fraction} {
    return [list [expr {0.35 * ($fraction - 0.32)}] [expr {0.1 * ($scale - 5.5) - 0.17 * ($fraction - 0.30)}]]
}

# Tuning ratio that jumps over its accepted band at a fraction of 0.33
proc jump_response {scale fraction} {
    return [list [expr {$fraction < 0.33 ? -0.02 : 0.03}] 0.02]
}

# Run refine on a stand-in, giving the result and the labels it evaluated
# The stand-ins keep the two-stage buffer, whose equation slopes the
# responses below were written against.
set two_stage [kerf::sizes::topology [case inverter_pmos_two_stage.tcl]]
proc fake_refine {response count {topology {}}} {
    if {$topology eq {}} {
        set topology $::two_stage
    }
    set ::calls {}
    set ::said {}
    set result [kerf::size::refine $topology $::chars $::fake_targets 5.0 0.30 \
        [list fake_evaluate $response $count] {apply {{text} {lappend ::said $text}}}]
    return $result
}

# Steps taken on each scalar, from the evaluated labels
proc steps_taken {} {
    set steps {fraction 0 scale 0}
    foreach label $::calls {
        if {[regexp {^(fraction|scale)-(\d+)$} $label -> which step]} {
            dict set steps $which [expr {max([dict get $steps $which], $step)}]
        }
    }
    return $steps
}

# Hand figure: the ratio slack 0.35 (fraction - 0.32) meets its aim of 0.4%
# at a fraction of 0.3314, where the f0 slack 0.1 (scale - 5.5) - 0.17
# (fraction - 0.30) meets its aim of 2% at a scale of 5.753 um.
test size-refine-linear {a linear response is met in three steps and 24 transients, the chosen point meeting every row} -body {
    puts "   running refine on a stand-in evaluator"
    set result [fake_refine linear_response 6]
    set chosen [lindex [dict get $result points] [dict get $result chosen]]
    set short {}
    dict for {row entry} [dict get $chosen slacks] {
        if {[lindex $entry 0] < 0.0} {
            lappend short $row
        }
    }
    list $::calls [dict get $result transients] [expr {6 * [llength $::calls]}] \
        [steps_taken] $short [format %.2f [dict get $chosen scale]] \
        [lsearch -all -inline -glob [dict get $result errors] "scale: equation error: the step asks for *, over 125% of the equations' 5"]
} -match glob -result {{equations fraction-1 scale-1 scale-2} 24 24 {fraction 1 scale 2} {} 5.75 {{scale: equation error: *}}}

test size-refine-linear-taper {with the tapered buffer and the loss's wiring at 5 um, a linear response is met in at most 40 transients} -body {
    puts "   running refine on a stand-in evaluator, tapered buffer"
    set kerf::size::wiring {capacitance 8e-15 scale 5.0}
    set result [fake_refine linear_response 6 $::topology]
    set kerf::size::wiring {}
    set chosen [lindex [dict get $result points] [dict get $result chosen]]
    set short {}
    dict for {row entry} [dict get $chosen slacks] {
        if {[lindex $entry 0] < 0.0} {
            lappend short $row
        }
    }
    list $short [expr {[dict get $result transients] <= 40}]
} -result {{} 1}

test size-refine-three-steps {a ratio that jumps over its band stops after three fraction steps} -body {
    puts "   running refine on a stand-in evaluator"
    set result [fake_refine jump_response 6]
    list $::calls [dict get $result transients] [steps_taken] \
        [expr {[dict get $result transients] <= 40}]
} -result {{equations fraction-1 fraction-2 fraction-3} 24 {fraction 3 scale 0} 1}

test size-refine-budget {12 transients a point stop the refinement at 36, under the budget of 40} -body {
    puts "   running refine on a stand-in evaluator"
    set result [fake_refine jump_response 12]
    list $::calls [dict get $result transients] [lindex $::said end]
} -result {{equations fraction-1 fraction-2} 36 {stopping: another step would pass the budget of 40 transients}}

# Equation sizing through kerf size
test size-command-equations {kerf size with no refinement writes a sizes file that the reader accepts} -body {
    puts "   running kerf size inverter_pmos --refine 0"
    set out [file join $work clean.sizes]
    lassign [run_kerf size inverter_pmos --refine 0 --char [file join $work char] \
        --work [file join $work run] --out $out] status output errors
    if {$status != 0} {
        error "kerf size exited $status: $errors"
    }
    set sizes [kerf::sizes::read $out $topology]
    list [dict get $sizes variant] [dict size [dict get $sizes devices]] \
        [lindex [split [string trim $output] \n] end-1] [file exists [file join $work run]]
} -match glob -result {inverter_pmos 33 {kerf size: 0 transients} 0}

# Mobility swap in a copy of the project
test size-mobility-swap {with mu_n and mu_p exchanged s2_p comes out narrower than s2_n, wider without} -body {
    set patch [file join $root tests faults mobility_swap.patch]
    if {![file isfile $patch]} {
        error "no fault patch at $patch"
    }
    if {[auto_execok patch] eq {}} {
        error "patch is not on PATH"
    }
    set copy [file join $work swapped]
    file mkdir $copy
    foreach folder {bin lib variants designs signoff} {
        file copy [file join $root $folder] $copy
    }
    exec patch -p1 -s -d $copy -i $patch

    puts "   running the patched kerf size inverter_pmos --refine 0"
    set out [file join $copy swapped.sizes]
    lassign [run_copy $copy size inverter_pmos --refine 0 --char [file join $work char] \
        --work [file join $copy run] --out $out] status output errors
    if {$status != 0} {
        error "patched kerf size exited $status: $errors"
    }
    set ratios {}
    foreach path [list [file join $work clean.sizes] $out] {
        set devices [dict get [kerf::sizes::read $path $topology] devices]
        lappend ratios [expr {[dict get $devices s2_p w] / [dict get $devices s2_n w]}]
    }
    lassign $ratios clean swapped
    list [expr {$clean > 1.0}] [expr {$swapped < 1.0}]
} -result {1 1}

# Edited specifications
# Each case writes the committed limits with one limit changed and sizes
# inverter_pmos against the loss that make size reads.
proc edited_limits {name row value} {
    set path [file join $::work $name.toml]
    kerf::run::spill $path [kerf::corners::edited [slurp $::limits] $row min $value]
    return $path
}

test size-spec-lower-f0 {with f0_max at 2.6 GHz kerf size writes a smaller ring that meets every row and exits 0} -body {
    puts "   running kerf size inverter_pmos with f0_max at 2.6 GHz (about 40 transients and 7 bench runs)"
    set out [file join $work lower_f0.sizes]
    lassign [run_kerf size inverter_pmos --limits [edited_limits lower_f0 f0_max 2.6] \
        --loss [file join $root designs extraction_loss_nominal.tcl] --work [file join $work lower_f0] \
        --out $out --jobs 2] status output errors
    set last [lindex [split [string trim $output] \n] end]
    set record [kerf::sizes::record $out [kerf::sizes::read $out $topology]]
    set committed [kerf::sizes::record [file join $root designs inverter_pmos.sizes] \
        [kerf::sizes::read [file join $root designs inverter_pmos.sizes] $topology]]
    list $status [string match "kerf size: inverter_pmos meets every row at every corner on the schematic*" $last] \
        [expr {[dict get $record scale] < [dict get $committed scale]}] [expr {[dict get $record transients] <= 40}]
} -result {0 1 1 1}

test size-spec-out-of-reach {with f0_max at 3.8 GHz kerf size says that f0_max is out of reach, writes its best point and exits 1} -body {
    puts "   running kerf size inverter_pmos with f0_max at 3.8 GHz"
    set out [file join $work high_f0.sizes]
    lassign [run_kerf size inverter_pmos --limits [edited_limits high_f0 f0_max 3.8] \
        --loss [file join $root designs extraction_loss_nominal.tcl] --work [file join $work high_f0] \
        --out $out --jobs 2] status output errors
    set last [lindex [split [string trim $output] \n] end]
    list $status [string match "kerf size: inverter_pmos misses f0_max at ss by *" $last] \
        [llength [regexp -all -line -inline {^kerf size: out of reach: f0_max at ss needs .*$} $output]] [file exists $out]
} -result {1 1 1 1}

# Keep the scratch directory when a case failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}
# Specification of a variant
test size-specification-rows {the tuning ratio is a row of a variant with feedback only} -body {
    set loss [file join $root designs extraction_loss.tcl]
    set plain [kerf::sizes::topology [file join $root variants plain.tcl]]
    list [dict get [kerf::size::specification $topology $limits $loss] rows] \
        [dict get [kerf::size::specification $plain $limits $loss] rows] \
        [dict keys [dict get [kerf::size::specification $topology $limits $loss] corners]]
} -result {{f0_max vpp_floor out_swing tuning_ratio} {f0_max vpp_floor out_swing} {tt ss ff sf fs}}

test size-specification-missing-corner {a loss file missing a corner of the limits file is refused} -body {
    kerf::size::specification $topology $limits [case size_missing_corner.tcl]
} -returnCodes error -match glob -result {extraction loss file *size_missing_corner.tcl: no corner fs}

cleanupTests

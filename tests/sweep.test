# Size sweep
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::sweep

set ring [kerf::sizes::topology [case ring_topology.tcl]]
set base [kerf::sizes::read [case sweep_ring.sizes] $ring]
set corners {tt ss ff sf fs}

# Build figures with the given tuning ratios and ring Vpp, one a corner
proc figures {ratios swings} {
    set figures [dict create]
    foreach corner $::corners ratio $ratios swing $swings {
        dict set figures f0_max $corner 3.5
        dict set figures tuning_ratio $corner $ratio
        dict set figures vpp_floor $corner $swing
        dict set figures out_swing $corner 1.5
    }
    return $figures
}

# Give a sizes dict with each entry as a plain list, so spacing does not count
proc plain {sizes} {
    dict for {name size} [dict get $sizes devices] {
        dict set sizes devices $name [list {*}$size]
    }
    return [list {*}[dict replace $sizes devices [list {*}[dict get $sizes devices]]]]
}

# Run perf/sweep.tcl, giving exit status and stderr
proc run_sweep {args} {
    set command [list [info nameofexecutable] [file join $::root perf sweep.tcl] {*}$args]
    set status 0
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

set usage {usage: tclsh perf/sweep.tcl NAME ?-base designs/uwb_ring.sizes? (-devices {fb1 fb2 fb3} -factors {0.5 1 2 4} | -points FILE) ?-views {schematic extracted}? ?-jobs 2?
views: schematic and extracted (the tune bench at every corner), wiring (make extract, then the wiring bench at ss)}

# Scaling
test sweep-scale-double {a factor of 2 doubles width and fingers} -body {
    dict get [kerf::sweep::scale $base {fb1 fb2} 2] devices
} -match glob -result {*fb1 {w 10.0 l 0.18 nf 6}*fb2 {w 10.0 l 0.18 nf 6}*}

test sweep-scale-four {a factor of 4 scales fb1 to 20 um over 12 fingers, leaving fb3 alone} -body {
    set sizes [plain [kerf::sweep::scale $base {fb1} 4]]
    list [dict get $sizes devices fb1] [dict get $sizes devices fb3]
} -result {{w 20.0 l 0.18 nf 12} {w 5.0 l 0.18 nf 3}}

test sweep-scale-finger-under {a finger just under 0.42 um after scaling takes one finger fewer} -body {
    dict get [kerf::sweep::scale $base {s2_n} 0.98] devices s2_n
} -result {w 0.833 l 0.15 nf 1}

test sweep-scale-finger-over {a finger just over 0.42 um after scaling keeps its fingers} -body {
    dict get [kerf::sweep::scale $base {s2_n} 0.99] devices s2_n
} -result {w 0.842 l 0.15 nf 2}

test sweep-scale-half-rounds {a factor of 0.5 on 3 fingers rounds to 2} -body {
    dict get [kerf::sweep::scale $base {fb1} 0.5] devices fb1
} -result {w 2.5 l 0.18 nf 2}

test sweep-scale-too-narrow {a single finger scaled under 0.42 um is refused} -body {
    kerf::sweep::scale $base {sw1_n} 0.5
} -returnCodes error -result {scale: device sw1_n would be 0.25 um wide, under the least finger width 0.42 um}

test sweep-scale-unknown-device {an unknown device is refused} -body {
    kerf::sweep::scale $base {fb1 s1_head} 2
} -returnCodes error -result {scale: unknown device s1_head}

test sweep-scale-bad-factor {a factor of zero is refused} -body {
    kerf::sweep::scale $base {fb1} 0
} -returnCodes error -result {scale factor '0' is not a positive number}

# Point edits
test sweep-edit {edits set width, fingers and length of the named devices only} -body {
    set sizes [plain [kerf::sweep::edit $base {fb1 {w 7.5 nf 4} s1_p {w 9.0 nf 3 l 0.18}}]]
    list [dict get $sizes devices fb1] [dict get $sizes devices s1_p] [dict get $sizes devices fb2]
} -result {{w 7.5 l 0.18 nf 4} {w 9.0 l 0.18 nf 3} {w 5.0 l 0.18 nf 3}}

test sweep-edit-unknown-device {an edit of an unknown device is refused} -body {
    kerf::sweep::edit $base {fb4 {w 7.5 nf 4}}
} -returnCodes error -result {edit: unknown device fb4}

test sweep-edit-unknown-key {an edit with an unknown key is refused} -body {
    kerf::sweep::edit $base {fb1 {w 7.5 nf 4 m 2}}
} -returnCodes error -result {edit: device fb1 has unknown key m (known keys: w, nf, l)}

test sweep-edit-no-fingers {an edit without nf is refused} -body {
    kerf::sweep::edit $base {fb1 {w 7.5}}
} -returnCodes error -result {edit: device fb1 has no nf}

test sweep-edit-fraction-fingers {an edit with a fractional nf is refused} -body {
    kerf::sweep::edit $base {fb1 {w 7.5 nf 2.5}}
} -returnCodes error -result {edit: device fb1 has nf 2.5, not a whole number}

# Points file
test sweep-points-bad-name {a point name that is no folder name is refused} -setup {
    set directory [scratch sweep-points]
    set path [file join $directory points.tcl]
    set channel [open $path w]
    puts $channel "# points\n{wide fb} {fb1 {w 10 nf 6}}"
    close $channel
} -body {
    kerf::sweep::read_points $path
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {points file */points.tcl: point 'wide fb' may hold only letters, digits and _ . + -}

# Sizes file written and read back
test sweep-write-read-back {a written sizes file is read back by kerf::sizes::read unchanged} -setup {
    set directory [scratch sweep-write]
} -body {
    set sizes [kerf::sweep::scale $base {fb1 fb2 fb3} 2]
    set path [kerf::sweep::write_sizes [file join $directory ring.sizes] $sizes \
        "ring sizes\nWritten by perf/sweep.tcl for point x2 of sweep trial."]
    set back [kerf::sizes::read $path $ring]
    list [expr {[plain $back] eq [plain $sizes]}] [lrange [split [slurp $path] \n] 0 1]
} -cleanup {
    file delete -force $directory
} -result {1 {{# ring sizes} {# Written by perf/sweep.tcl for point x2 of sweep trial.}}}

# Specification corners
test sweep-spec-corners {the corners of the committed limits file are read in order} -body {
    kerf::sweep::spec_corners [file join $root signoff uwb_ring.limits.toml]
} -result {tt ss ff sf fs}

test sweep-spec-corners-missing {a missing limits file is refused} -body {
    kerf::sweep::spec_corners [case absent.toml]
} -returnCodes error -match glob -result {limits file */absent.toml: not found}

# Reading values.csv
test sweep-values-good {a good values file gives every row at every corner, in corner order} -body {
    set figures [kerf::sweep::read_values [case sweep_values_good.csv] $corners layout]
    list [dict keys $figures] [dict get $figures tuning_ratio] [dict get $figures f0_max ss]
} -result {{f0_max tuning_ratio vpp_floor out_swing} {tt 1.23648 ss 1.2423 ff 1.23013 sf 1.20007 fs 1.26552} 3.07567}

test sweep-values-missing-file {a missing values file is refused} -body {
    kerf::sweep::read_values [case absent.csv] $corners
} -returnCodes error -match glob -result {values file */absent.csv: not found}

test sweep-values-garbled {a line with fields cut off is refused} -body {
    kerf::sweep::read_values [case sweep_values_garbled.csv] $corners
} -returnCodes error -match glob -result {values file * line 15: garbled 'vpp_floor,sf,1.53942'}

test sweep-values-missing-corner {a row with no value at one corner is refused} -body {
    kerf::sweep::read_values [case sweep_values_missing_corner.csv] $corners
} -returnCodes error -match glob -result {values file *: row tuning_ratio has no value at fs}

test sweep-values-missing-row {a file without one of the rows is refused} -body {
    kerf::sweep::read_values [case sweep_values_missing_row.csv] $corners
} -returnCodes error -match glob -result {values file *: no row out_swing}

test sweep-values-other-netlist {a row from another netlist than the view's is refused} -body {
    kerf::sweep::read_values [case sweep_values_mixed_netlist.csv] $corners layout
} -returnCodes error -match glob -result {values file * line 2: row f0_max at tt is from the schematic netlist, not the layout}

# Reading a wiring run's values.csv
test sweep-wiring-good {a wiring run at ss gives f0_max and the first crossing at ss} -body {
    kerf::sweep::read_wiring [case sweep_wiring_good.csv]
} -result {f0_max_ss 3.20439 first_crossing_ss 0.475208}

test sweep-wiring-no-crossing {a wiring run whose burst bench printed no first crossing is refused} -body {
    kerf::sweep::read_wiring [case sweep_wiring_no_crossing.csv]
} -returnCodes error -match glob -result {values file *: no row first_crossing_wiring}

test sweep-wiring-garbled {a wiring value that is no number is refused} -body {
    kerf::sweep::read_wiring [case sweep_wiring_garbled.csv]
} -returnCodes error -match glob -result {values file * line 2: garbled 'f0_max_wiring,ss,3.2O439,GHz,layout'}

test sweep-wiring-nan {a first crossing of nan is refused} -body {
    kerf::sweep::read_wiring [case sweep_wiring_nan_crossing.csv]
} -returnCodes error -match glob -result {values file *: row first_crossing_wiring at ss is nan, not a finite positive number}

test sweep-wiring-zero {an f0_max of zero is refused} -body {
    kerf::sweep::read_wiring [case sweep_wiring_zero_f0.csv]
} -returnCodes error -match glob -result {values file *: row f0_max_wiring at ss is 0, not a finite positive number}

test sweep-wiring-no-ss {a wiring run at another corner is refused} -body {
    kerf::sweep::read_wiring [case sweep_wiring_tt_only.csv]
} -returnCodes error -match glob -result {values file *: row f0_max_wiring has no value at ss}

test sweep-wiring-tune-values {a tune run's values file is refused as a wiring run} -body {
    kerf::sweep::read_wiring [case sweep_values_good.csv]
} -returnCodes error -match glob -result {values file *: no row f0_max_wiring}

test sweep-wiring-missing-file {a missing wiring values file is refused} -body {
    kerf::sweep::read_wiring [case absent.csv]
} -returnCodes error -match glob -result {values file */absent.csv: not found}

# Least values and their corners
test sweep-least-ratio-first {the least tuning ratio at the first corner is picked} -body {
    dict get [kerf::sweep::summary [figures {1.16 1.20 1.21 1.22 1.23} {1.5 1.5 1.5 1.5 1.5}]] tuning_ratio
} -result {1.16 tt}

test sweep-least-ratio-last {the least tuning ratio at the last corner is picked} -body {
    dict get [kerf::sweep::summary [figures {1.23 1.22 1.21 1.20 1.16} {1.5 1.5 1.5 1.5 1.5}]] tuning_ratio
} -result {1.16 fs}

test sweep-least-vpp-first {the least ring Vpp at the first corner is picked} -body {
    dict get [kerf::sweep::summary [figures {1.2 1.2 1.2 1.2 1.2} {0.91 1.40 1.45 1.50 1.55}]] vpp_floor
} -result {0.91 tt}

test sweep-least-vpp-last {the least ring Vpp at the last corner is picked} -body {
    dict get [kerf::sweep::summary [figures {1.2 1.2 1.2 1.2 1.2} {1.55 1.50 1.45 1.40 0.91}]] vpp_floor
} -result {0.91 fs}

test sweep-summary-read {the summary of a good values file} -body {
    kerf::sweep::summary [kerf::sweep::read_values [case sweep_values_good.csv] $corners layout]
} -result {f0_max_ss 3.07567 tuning_ratio {1.20007 sf} vpp_floor {1.45082 ss} out_swing {1.47791 ss}}

test sweep-summary-no-ss {figures without the ss corner are refused} -body {
    kerf::sweep::summary {f0_max {tt 3.5} tuning_ratio {tt 1.2} vpp_floor {tt 1.5} out_swing {tt 1.5}}
} -returnCodes error -result {figures have no f0_max at ss}

# Script arguments
puts "   running perf/sweep.tcl with bad arguments"
foreach {label arguments} {
    no-arguments {}
    no-points {trial}
    both-kinds {trial -devices {fb1} -factors {1} -points points.tcl}
    factors-alone {trial -factors {1 2}}
    unknown-option {trial -devices {fb1} -factors {1} -colour red}
    option-without-value {trial -devices {fb1} -factors}
    zero-jobs {trial -devices {fb1} -factors {1} -jobs 0}
    unknown-view {trial -devices {fb1} -factors {1} -views {layout}}
    negative-factor {trial -devices {fb1} -factors {-1}}
    bad-name {{wide sweep} -devices {fb1} -factors {1}}
} {
    test sweep-script-$label "perf/sweep.tcl with $label exits 1 with its usage" -body {
        run_sweep {*}$arguments
    } -result [list 1 $usage]
}

test sweep-script-shell-braces {braces split into words by a shell are taken as one list} -body {
    run_sweep trial -base [case absent.sizes] -devices "{fb1" fb2 "fb3}" -factors "{1}"
} -match glob -result {1 {sweep: sizes file */absent.sizes: not found}}

# Failed runs, with a stand-in for signoff on PATH
# Each runs make netlist layout in its copy, which takes a few seconds.
proc fake_signoff {directory script} {
    set path [file join $directory signoff]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
}

foreach {label view script expected} {
    error schematic {echo "SIGNOFF ERROR: stand-in"; exit 2}
        {| x1 | fb1 w * nf * | failed: signoff sim exited 2; see build/sweep/test-*/x1/schematic.log |  |  |  |}
    no-values schematic {echo "row f0_max, missed: stand-in"; exit 1}
        {| x1 | fb1 w * nf * | failed: values file */x1/build/signoff/tune.schematic/spec/values.csv: not found; see build/sweep/test-*/x1/schematic.log |  |  |  |}
    wiring-no-values wiring {echo "row f0_max_wiring, missed: stand-in"; exit 1}
        {| x1 | fb1 w * nf * | failed: values file */x1/build/signoff/wiring/spec/values.csv: not found; see build/sweep/test-*/x1/wiring.log |  |}
} {
    test sweep-script-signoff-$label "a signoff run that leaves no figures is a failed row and exit 1 ($label)" -setup {
        set directory [scratch sweep-fake]
        fake_signoff $directory $script
        set saved_path $::env(PATH)
        set ::env(PATH) $directory:$saved_path
        set name test-$label-[pid]
        puts "   running perf/sweep.tcl $name with a stand-in signoff"
    } -body {
        lassign [run_sweep $name -devices fb1 -factors 1 -views $view] status output
        set rows [lsearch -all -inline [split [slurp [file join $root build sweep $name table.md]] \n] {| x1 *}]
        list $status [llength $rows] [string match $expected [lindex $rows 0]]
    } -cleanup {
        set ::env(PATH) $saved_path
        file delete -force $directory [file join $root build sweep $name]
    } -result {1 1 1}
}

# The wiring view, with a stand-in signoff that leaves a values file
# The stand-in runs in the point's copy, after make extract there.
test sweep-script-wiring-table {the wiring view runs make extract and puts f0_max and the first crossing at ss in the table} -setup {
    set directory [scratch sweep-fake]
    fake_signoff $directory [join [list \
        "echo \"stand-in \$*\" >> signoff_calls.txt" \
        "mkdir -p build/signoff/wiring/spec" \
        "cp [case sweep_wiring_good.csv] build/signoff/wiring/spec/values.csv" \
        "exit 1"] \n]
    set saved_path $::env(PATH)
    set ::env(PATH) $directory:$saved_path
    set name test-wiring-[pid]
    puts "   running perf/sweep.tcl $name with a stand-in signoff"
} -body {
    lassign [run_sweep $name -devices fb1 -factors 1 -views wiring] status output
    set folder [file join $root build sweep $name]
    set table [split [slurp [file join $folder table.md]] \n]
    list $status \
        [lsearch -all -inline $table {| Point *}] \
        [lsearch -all -inline $table {| x1 *}] \
        [string trim [slurp [file join $folder x1 signoff_calls.txt]]] \
        [file exists [file join $folder x1 build extract hrhc uwb_ring.spice]]
} -cleanup {
    set ::env(PATH) $saved_path
    file delete -force $directory [file join $root build sweep $name]
} -match glob -result {0 {{| Point | Widths (um) | wiring f0_max at ss (GHz) | wiring first crossing at ss (ns) |}} {{| x1 | fb1 w * nf * | 3.2044 | 0.4752 |}} {stand-in sim signoff/uwb_ring.toml wiring --corner ss --out build/signoff/wiring} 1}

test sweep-script-wiring-extract-fails {a failed make extract is a failed wiring row, exit 1, and no signoff run} -setup {
    set directory [scratch sweep-fake]
    fake_signoff $directory {echo "stand-in $*" >> signoff_calls.txt; exit 1}
    set real_make [auto_execok make]
    set path [file join $directory make]
    set channel [open $path w]
    puts $channel "#!/bin/sh\nif \[ \"\$1\" = extract \]; then echo 'stand-in extract failed'; exit 2; fi\nexec $real_make \"\$@\""
    close $channel
    file attributes $path -permissions 0755
    set saved_path $::env(PATH)
    set ::env(PATH) $directory:$saved_path
    set name test-extract-[pid]
    puts "   running perf/sweep.tcl $name with a make whose extract fails"
} -body {
    lassign [run_sweep $name -devices fb1 -factors 1 -views wiring] status output
    set folder [file join $root build sweep $name]
    set rows [lsearch -all -inline [split [slurp [file join $folder table.md]] \n] {| x1 *}]
    list $status $rows [file exists [file join $folder x1 signoff_calls.txt]]
} -cleanup {
    set ::env(PATH) $saved_path
    file delete -force $directory [file join $root build sweep $name]
} -match glob -result {1 {{| x1 | fb1 w * nf * | failed: make extract exited 2; see build/sweep/test-*/x1/extract.log |  |}} 0}

cleanupTests

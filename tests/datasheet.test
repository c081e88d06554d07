# Datasheets and kerf datasheet
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::datasheet

set limits [file join $root signoff uwb_ring.limits.toml]

# A row as kerf::datasheet::rows gives it
proc row {bench figure sense limit corners {temp {}}} {
    return [dict create bench $bench figure $figure sense $sense limit $limit unit {} \
        corners $corners temp $temp stretch 0 about $figure]
}

# Rows
test datasheet-rows {the datasheet runs the rows of the tune, burst and off benches and lists the others} -body {
    puts "   reading the rows of the limits file"
    lassign [kerf::datasheet::rows $limits] rows skipped
    list [lsort [dict keys $rows]] [dict get $rows off_current_ff_hot corners] [dict get $rows off_current_ff_hot temp] \
        [dict get $rows burst_energy corners] [lsort [dict keys $skipped]]
} -result {{burst_energy f0_max first_crossing off_current_ff_hot off_current_tt out_swing start_repeat tuning_ratio vpp_floor} ff 85 tt {f0_mismatch_fast f0_mismatch_slow hold_droop period_jitter prediction_error pump_step ring_area}}

test datasheet-rows-garbled {a garbled limits file is an error} -body {
    puts "   reading a limits file with a line that is not key = value"
    kerf::datasheet::rows [case char_limits_not_key_value.toml]
} -returnCodes error -match glob -result {limits file */char_limits_not_key_value.toml: line 12 in a corner is not key = value}

test datasheet-rows-unknown-figure {a row whose figure its bench does not print is an error} -body {
    puts "   reading a row of figure tune.f0_peak_ghz"
    kerf::datasheet::rows [case datasheet_limits_unknown_figure.toml]
} -returnCodes error -match glob -result {limits file *: row f0_max has figure f0_peak_ghz, which bench tune does not print}

test datasheet-rows-garbled-at {a row whose at table is not a temperature is an error} -body {
    puts "   reading a row at {vdd = 1.9}"
    kerf::datasheet::rows [case datasheet_limits_garbled_at.toml]
} -returnCodes error -match glob -result {limits file *: row off_current_ff_hot has at '{vdd = 1.9}', not {temp = T}}

# Margins
test datasheet-margin-lower {a figure just under a lower limit has a negative margin, and one on it none} -body {
    puts "   margins against at least 3.1"
    list [expr {[kerf::datasheet::margin min 3.1 3.0999] < 0}] [kerf::datasheet::margin min 3.1 3.1] \
        [format %.4f [kerf::datasheet::margin min 3.1 6.2]]
} -result {1 0.0 1.0000}

test datasheet-margin-upper {a figure just over an upper limit has a negative margin, and half the limit a margin of one half} -body {
    puts "   margins against at most 30"
    list [expr {[kerf::datasheet::margin max 30 30.001] < 0}] [kerf::datasheet::margin max 30 30] \
        [format %.4f [kerf::datasheet::margin max 30 15]]
} -result {1 0.0 0.5000}

test datasheet-judge-worst-first {the worst corner is the least margin, when it comes first} -body {
    puts "   judging f0_max with ss worse than tt"
    set rows [dict create f0_max [row tune f0_max_ghz min 3.1 {ss tt}]]
    set results [dict create {tune ss} {f0_max_ghz 3.2} {tune tt} {f0_max_ghz 4.0}]
    dict get [kerf::datasheet::judge $rows $results] f0_max worst corner
} -result ss

test datasheet-judge-worst-second {the worst corner is the least margin, when it comes second} -body {
    puts "   judging start_repeat with ss worse than tt"
    set rows [dict create start_repeat [row burst start_spread_ps max 30 {tt ss}]]
    set results [dict create {burst tt} {start_spread_ps 10} {burst ss} {start_spread_ps 25}]
    dict get [kerf::datasheet::judge $rows $results] start_repeat worst corner
} -result ss

test datasheet-judge-temperature {a row at its own temperature reads the run of that temperature} -body {
    puts "   judging the off current at ff 85 C"
    set rows [dict create off [row off supply_na max 1000 ff 85]]
    set results [dict create {off ff} {supply_na 5} {off ff 85C} {supply_na 1200}]
    set worst [dict get [kerf::datasheet::judge $rows $results] off worst]
    list [dict get $worst value] [format %.2f [dict get $worst margin]]
} -result {1200 -0.20}

test datasheet-judge-missing {a row with no figure from its run is an error} -body {
    puts "   judging with no burst run at ss"
    set rows [dict create start_repeat [row burst start_spread_ps max 30 {tt ss}]]
    kerf::datasheet::judge $rows [dict create {burst tt} {start_spread_ps 10}]
} -returnCodes error -result {row start_repeat: no start_spread_ps from run burst ss}

# Run output
test datasheet-figures-missing {a bench run without one of its figures is an error} -body {
    puts "   reading a burst log with no energy"
    kerf::datasheet::figures burst "t_first_ns = 0.2\nstart_spread_ps = 13\n" {burst tt}
} -returnCodes error -result {burst tt: no energy_pj in the run's output}

test datasheet-figures-garbled {a figure that is not a number is an error} -body {
    puts "   reading an off log with supply_na = nan"
    kerf::datasheet::figures off "supply_na = nan\n" {off tt}
} -returnCodes error -result {off tt: supply_na = 'nan' is not a number}

test datasheet-figures-stopped {a ring stopped at every point reads 0 GHz} -body {
    puts "   reading a tune log whose ring stopped"
    set text "point vctrl 0 V stopped vpp 0.01 V out 0 V\npoint vctrl 1.8 V stopped vpp 0.01 V out 0 V\nvpp_min_v = 0.01\nout_vpp_min_v = 0\n"
    dict get [kerf::datasheet::figures tune $text {tune tt}] f0_max_ghz
} -result 0.0

test datasheet-figures-not-found {a burst run whose first crossing was not found reads it as infinite, a miss} -body {
    puts "   reading a burst log whose OUT never fell"
    set figures [kerf::datasheet::figures burst "first crossing not found: t_first_ns and start_spread_ps are not printed\nenergy_pj = 6.1\n" {burst ss}]
    set rows [dict create first_crossing [row burst t_first_ns max 0.5 ss]]
    set worst [dict get [kerf::datasheet::judge $rows [dict create {burst ss} $figures]] first_crossing worst]
    list [dict get $figures t_first_ns] [dict get $figures start_spread_ps] [expr {[dict get $worst margin] < 0}] \
        [kerf::datasheet::shown [dict get $worst value] ns] [kerf::datasheet::margin_text [dict get $worst margin]]
} -result {Inf Inf 1 {not found} none}

test datasheet-figures-found-and-not {a start figure printed beside the not-found line is an error} -body {
    puts "   reading a burst log that says both"
    kerf::datasheet::figures burst "first crossing not found: t_first_ns and start_spread_ps are not printed\nt_first_ns = 0.2\nenergy_pj = 6.1\n" {burst ss}
} -returnCodes error -result {burst ss: t_first_ns printed although the first crossing was not found}

test datasheet-figures-burst-missing {a burst run without its start figures or the not-found line is an error} -body {
    puts "   reading a burst log cut after its energy"
    kerf::datasheet::figures burst "energy_pj = 6.1\n" {burst ss}
} -returnCodes error -result {burst ss: no t_first_ns in the run's output}

test datasheet-points-garbled {a point line that is not parsed is an error} -body {
    puts "   reading a point line with no unit"
    kerf::datasheet::points "point vctrl 0 V f0 5.1 vpp 1.5 V out 1.3 V\n" {tune tt}
} -returnCodes error -result {tune tt: point line 'point vctrl 0 V f0 5.1 vpp 1.5 V out 1.3 V' is not parsed}

test datasheet-sweep-points {resistor sweep runs give one line of points a corner, in factor order} -body {
    puts "   reading three resistor sweep logs"
    set sweeps [dict create {rsweep tt 1} {corner tt factor 1} {rsweep ss 1} {corner ss factor 1} {rsweep tt 0.5} {corner tt factor 0.5}]
    set logs {}
    foreach key [dict keys $sweeps] f0 {4.0e9 3.0e9 4.5e9} {
        dict set logs $key "point low f0 $f0 vpp 1.5 out 1.4\npoints done\n"
    }
    set plots [dict get [kerf::datasheet::plain_results {} $sweeps $logs {tt ss}] plots resistor]
    list [dict keys $plots] [lsort -real -index 0 [dict get $plots tt]] [dict get $plots ss]
} -result {{tt ss} {{0.5 4.5 1.5} {1 4.0 1.5}} {{1 3.0 1.5}}}

# Extracted figures
test datasheet-extracted {signoff's values give the extracted figure of each row and corner} -body {
    puts "   reading signoff's values of the block"
    set values [kerf::datasheet::extracted [file join $root tests fixtures signoff_values.csv]]
    list [dict get $values f0_max ss] [dict get $values off_current_ff_hot {ff 85C}]
} -result {3.21802 441.558}

test datasheet-extracted-header {a values file with another header is an error} -body {
    puts "   reading values with a changed header"
    set path [file join [scratch datasheet_values] values.csv]
    kerf::run::spill $path "row,value\nf0_max,3.2\n"
    kerf::datasheet::extracted $path
} -returnCodes error -match glob -result {sign-off values *: the first line is not row,where,value,unit,netlist}

test datasheet-extracted-garbled {a values file with a value that is not a number is an error} -body {
    puts "   reading values with f0_max = fast"
    set path [file join [scratch datasheet_values] values.csv]
    kerf::run::spill $path "row,where,value,unit,netlist\nf0_max,ss,fast,GHz,layout\n"
    kerf::datasheet::extracted $path
} -returnCodes error -match glob -result {sign-off values *: row f0_max at ss has value 'fast', not a number}

test datasheet-extracted-missing {a missing values file is an error} -body {
    puts "   reading a values file that is not there"
    kerf::datasheet::extracted [file join [scratch datasheet_values] values.csv]
} -returnCodes error -match glob -result {sign-off values *values.csv: not found}

# Plots
set plot_series [dict create tt {{0 5.0 1.5} {1.8 4.0 1.6}} ss {{0 4.0 1.4} {1.8 stopped 0.1}}]

test datasheet-plot-limit {the f0 plot draws the limit as a dashed line at its value} -body {
    puts "   writing an f0 plot script with the f0_max limit"
    set script [kerf::datasheet::plot_script f0.png VCTRL f0 $plot_series 1 0 {{f0_max limit} 3.1 GHz}]
    list [regexp -line {, 3.1 with lines linecolor rgb "#c00000" dashtype 2 title "f0_max limit, 3.1 GHz"$} $script] \
        [regexp -all -line {^e$} $script] [regexp -all -line {^[0-9.]+ [0-9.]+$} $script]
} -result {1 2 3}

test datasheet-plot-extracted {extracted points take their corner's colour, unjoined, and name themselves extracted} -body {
    puts "   writing a Vpp plot script with extracted points at ss and tt"
    set script [kerf::datasheet::plot_script vpp.png VCTRL Vpp $plot_series 2 0 {{vpp_floor limit} 0.9 V} \
        [dict create ss {{0 3.2 1.38}} tt {{0 4.0 1.45}}]]
    list [regexp {"-" using 1:2 with points linecolor 2 pointtype 7 title "ss extracted"} $script] \
        [regexp {"-" using 1:2 with points linecolor 1 pointtype 7 title "tt extracted"} $script] \
        [regexp -line {^0 1.38$} $script] [regexp -all -line {^e$} $script]
} -result {1 1 1 4}

test datasheet-plot-extracted-unknown-corner {extracted points at a corner with no schematic line are an error} -body {
    puts "   writing a plot script with extracted points at ff only"
    kerf::datasheet::plot_script f0.png VCTRL f0 $plot_series 1 0 {} [dict create ff {{0 6.0 1.5}}]
} -returnCodes error -result {extracted points at ff, which has no schematic line}

test datasheet-plot-garbled-limit {a limit that is not a number is an error} -body {
    puts "   writing a plot script with a limit of 3.1.0"
    kerf::datasheet::plot_script f0.png VCTRL f0 $plot_series 1 0 {{f0_max limit} 3.1.0 GHz}
} -returnCodes error -result {limit of f0_max limit is '3.1.0', not a number}

# A made-up signoff report folder with tune logs at the given corners
proc fake_report {corners {text {}}} {
    set report [scratch datasheet_report]
    foreach corner $corners {
        file mkdir [file join $report spec tune $corner]
        set log [expr {$text ne {} ? $text : "point vctrl 0 V f0 3.2 GHz vpp 1.45 V out 1.49 V\npoint vctrl 1.71 V f0 2.6 GHz vpp 1.6 V out 1.6 V\nf0_max_ghz = 3.2\n"}]
        kerf::run::spill [file join $report spec tune $corner run.log] $log
    }
    return $report
}

test datasheet-extracted-points {the tune logs of a signoff run give each corner's VCTRL, f0 and Vpp} -body {
    puts "   reading made-up sign-off tune logs at tt and ss"
    kerf::datasheet::extracted_points [fake_report {tt ss}] {tt ss}
} -result {tt {{0 3.2 1.45} {1.71 2.6 1.6}} ss {{0 3.2 1.45} {1.71 2.6 1.6}}}

test datasheet-extracted-points-missing {a corner without its tune log is an error} -body {
    puts "   reading sign-off tune logs with ff missing"
    kerf::datasheet::extracted_points [fake_report {tt ss}] {tt ss ff}
} -returnCodes error -match glob -result {sign-off tune log */spec/tune/ff/run.log: not found}

test datasheet-extracted-points-none {a tune log without point lines is an error} -body {
    puts "   reading a sign-off tune log with no points"
    kerf::datasheet::extracted_points [fake_report tt "f0_max_ghz = 3.2\n"] tt
} -returnCodes error -match glob -result {sign-off tune log */run.log: no point lines}

test datasheet-extracted-points-garbled {a garbled point line is an error} -body {
    puts "   reading a sign-off tune log with a point that has no unit"
    kerf::datasheet::extracted_points [fake_report tt "point vctrl 0 V f0 3.2 vpp 1.45 V out 1.49 V\n"] tt
} -returnCodes error -match glob -result {*: point line 'point vctrl 0 V f0 3.2 vpp 1.45 V out 1.49 V' is not parsed}

# CACE templates
test datasheet-template {the tune template places the DUT, includes the corner and writes every figure to CACE's data file} -body {
    puts "   making the tune template"
    set deck [kerf::datasheet::template_deck tune [slurp [file join $root benches tune.sp]] CORNERS]
    list [regexp -line {^\.include CORNERS/CACE\{corner\}\.spice$} $deck] \
        [regexp -line {^Xdut vdd vss en vctrl out CACE\{DUT_name\}$} $deck] \
        [regexp -line {^echo \$kerf_f0_max_ghz \$kerf_f0_min_ghz \$kerf_tuning_ratio \$kerf_vpp_min_v \$kerf_out_vpp_min_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}\.data$} $deck] \
        [regexp -line {^  set kerf_tuning_ratio = "\$&ratio"$} $deck]
} -result {1 1 1 1}

test datasheet-template-unfound {the burst template starts its start figures at inf and its energy at 0} -body {
    puts "   making the burst template"
    set deck [kerf::datasheet::template_deck burst [slurp [file join $root benches burst.sp]] CORNERS]
    list [regexp -line {^set kerf_t_first_ns = inf$} $deck] [regexp -line {^set kerf_start_spread_ps = inf$} $deck] \
        [regexp -line {^set kerf_energy_pj = 0$} $deck]
} -result {1 1 1}

test datasheet-template-no-figure {a bench that never prints one of its figures is an error} -body {
    puts "   making a burst template from a deck without energy_pj"
    kerf::datasheet::template_deck burst "* burst\nXdut vdd vss en vctrl out uwb_ring\n.control\necho \"t_first_ns = 1\"\necho \"start_spread_ps = 2\"\n.endc\n" C
} -returnCodes error -result {bench burst: no line echo "energy_pj = VALUE"}

test datasheet-template-no-dut {a bench that does not place uwb_ring as Xdut is an error} -body {
    puts "   making an off template from a deck without the cell"
    kerf::datasheet::template_deck off "* off\n.control\necho \"supply_na = 1\"\n.endc\n" C
} -returnCodes error -result {bench off: 0 lines place the cell uwb_ring as Xdut, not one}

test datasheet-wrap {a deck wrapped in a schematic keeps its braces and quotes escaped as xschem writes them} -body {
    puts "   wrapping a two-line deck"
    join [lrange [split [kerf::datasheet::wrap "Vdd vdd 0 {vdd}\necho \"a\""] \n] end-2 end-1] \n
} -result {C {devices/code_shown.sym} 0 0 0 0 {name=DECK only_toplevel=true value="Vdd vdd 0 \{vdd\}
echo \\"a\\""}}

# CACE results
# A made-up run folder of one parameter, off at tt, in the layout that
# CACE 2.13 writes.
proc fake_cace_run {data} {
    set runs [scratch datasheet_cace_runs]
    set folder [file join $runs RUN_1 parameters off_current_tt run_0]
    file mkdir $folder
    kerf::run::spill [file join $runs RUN_1 summary.md] "# CACE Summary\n"
    kerf::run::spill [file join $folder conditions.yaml] "N: 0\ncorner: tt\nfilename: off\n"
    if {$data ne {}} {
        kerf::run::spill [file join $folder off_0.data] $data
    }
    return $runs
}

set off_rows [dict create off_current_tt [row off supply_na max 100 tt]]

test datasheet-cace-results {a CACE run folder gives the figures of its run} -body {
    puts "   reading a made-up CACE run"
    dict get [kerf::datasheet::cace_results [fake_cace_run "2.5\n"] $off_rows {} {}] figures
} -result {{off tt} {supply_na 2.5}}

test datasheet-cace-no-data {a CACE run without its data file is an error} -body {
    puts "   reading a CACE run with no data"
    kerf::datasheet::cace_results [fake_cace_run {}] $off_rows {} {}
} -returnCodes error -match glob -result {CACE run */run_0 holds 0 data files, not one}

test datasheet-cace-nan {a CACE data value of nan is an error, though CACE passes it} -body {
    puts "   reading a CACE run with nan"
    kerf::datasheet::cace_results [fake_cace_run "nan\n"] $off_rows {} {}
} -returnCodes error -match glob -result {CACE run */run_0: data value 'nan' is not a number}

test datasheet-cace-inf-first {a CACE data value of inf reads as not found for a start figure} -body {
    puts "   reading a CACE burst run with inf for the first crossing"
    set runs [scratch datasheet_cace_runs]
    set folder [file join $runs RUN_1 parameters burst run_0]
    file mkdir $folder
    kerf::run::spill [file join $runs RUN_1 summary.md] "# CACE Summary\n"
    kerf::run::spill [file join $folder conditions.yaml] "N: 0\ncorner: ss\nfilename: burst\n"
    kerf::run::spill [file join $folder burst_0.data] "inf inf 6.1\n"
    set rows [dict create first_crossing [row burst t_first_ns max 0.5 ss] start_repeat [row burst start_spread_ps max 30 ss]]
    dict get [kerf::datasheet::cace_results $runs $rows {} {}] figures
} -result {{burst ss} {t_first_ns Inf start_spread_ps Inf energy_pj 6.1}}

test datasheet-cace-inf-energy {a CACE data value of inf for the burst energy is an error} -body {
    puts "   reading a CACE burst run with inf for the energy"
    set runs [scratch datasheet_cace_runs]
    set folder [file join $runs RUN_1 parameters burst run_0]
    file mkdir $folder
    kerf::run::spill [file join $runs RUN_1 summary.md] "# CACE Summary\n"
    kerf::run::spill [file join $folder conditions.yaml] "N: 0\ncorner: ss\nfilename: burst\n"
    kerf::run::spill [file join $folder burst_0.data] "0.3 12 inf\n"
    set rows [dict create first_crossing [row burst t_first_ns max 0.5 ss] start_repeat [row burst start_spread_ps max 30 ss]]
    kerf::datasheet::cace_results $runs $rows {} {}
} -returnCodes error -match glob -result {CACE run */run_0: data value 'inf' is not a number}

test datasheet-cace-short {a CACE data line with a column missing is an error} -body {
    puts "   reading a CACE run with two values for one variable"
    kerf::datasheet::cace_results [fake_cace_run "2.5 3\n"] $off_rows {} {}
} -returnCodes error -match glob -result {CACE run */run_0: data '2.5 3' is not one line of 1 numbers}

test datasheet-cace-missing-run {a parameter with fewer runs than corners is an error} -body {
    puts "   reading a CACE run with tt only for rows at tt and ss"
    kerf::datasheet::cace_results [fake_cace_run "2.5\n"] [dict create off_current_tt [row off supply_na max 100 {tt ss}]] {} {}
} -returnCodes error -match glob -result {CACE parameter off_current_tt has 1 runs, not 2 *}

test datasheet-cace-no-folder {an empty runs folder is an error} -body {
    puts "   reading an empty CACE runs folder"
    kerf::datasheet::cace_results [scratch datasheet_cace_empty] $off_rows {} {}
} -returnCodes error -match glob -result {CACE runs folder * holds 0 RUN_ folders, not one}

# Command
# A stand-in ngspice prints what each bench prints, so no simulator runs. It
# prints no energy for a deck that holds "nofigure" and exits 3 for one that
# holds "failrun".
set stub [scratch datasheet_stub]
set channel [open [file join $stub ngspice] w]
puts $channel {#!/bin/sh
if grep -q failrun "$2"; then echo "stand-in failure"; exit 3; fi
if grep -q "tune bench" "$2"; then
  echo "point vctrl 0 V f0 5.0 GHz vpp 1.5 V out 1.4 V"
  echo "point vctrl 1.8 V f0 4.0 GHz vpp 1.6 V out 1.5 V"
  echo "f0_max_ghz = 5.0"; echo "f0_min_ghz = 4.0"; echo "tuning_ratio = 1.25"
  echo "vpp_min_v = 1.5"; echo "out_vpp_min_v = 1.4"
elif grep -q "burst bench" "$2"; then
  echo "t_first_ns = 0.2"; echo "start_spread_ps = 10"
  grep -q nofigure "$2" || echo "energy_pj = 8"
elif grep -q "off bench" "$2"; then
  echo "supply_na = 50"
fi}
close $channel
file attributes [file join $stub ngspice] -permissions 0755

# A stand-in cace that exits 1, and one that exits 0 having run nothing
foreach {name status} {cace_fails 1 cace_idle 0} {
    set channel [open [file join $stub $name] w]
    puts $channel "#!/bin/sh\nif \[ \"\$1\" = --version \]; then echo \"cace 2.13.0\"; exit 0; fi\necho \"stand-in cace\"\nexit $status"
    close $channel
    file attributes [file join $stub $name] -permissions 0755
}

# Run kerf datasheet into a scratch folder, with the stand-in ngspice first on PATH
proc datasheet_run {name variant args} {
    set out [scratch $name]
    set saved $::env(PATH)
    set ::env(PATH) $::stub:$saved
    try {
        set result [run_kerf datasheet $variant --out $out --yaml [file join $out yaml] \
            --work [file join build tests $name-[pid] work] {*}$args]
    } finally {
        set ::env(PATH) $saved
    }
    return [list {*}$result $out]
}

test datasheet-command-fallback {with cace missing, kerf datasheet says so on its first line and in the datasheet} -body {
    puts "   running kerf datasheet on plain with no cace and the stand-in ngspice"
    lassign [datasheet_run datasheet_fallback plain --cace [file join $stub nocace] --corner tt] status output errors out
    set page [slurp [file join $out plain.md]]
    list $status [lindex [split $output \n] 0] [regexp {not from CACE: cace is not installed at } $page] \
        [file exists [file join $out plain_f0.png]]
} -match glob -result {0 {kerf datasheet: cace is missing at *nocace, so plain runs from plain ngspice decks} 1 1}

test datasheet-command-winner {the winner's page draws the extracted tune points of the sign-off run} -body {
    puts "   running kerf datasheet on the winner with a made-up sign-off run"
    set report [fake_report {tt ss ff}]
    file copy [file join $root tests fixtures signoff_values.csv] [file join $report spec values.csv]
    set winner [string trim [slurp [file join $root designs winner]]]
    lassign [datasheet_run datasheet_winner $winner --plain 1 --report $report] status output errors out
    set page [slurp [file join $out $winner.md]]
    list $status [string trim $errors] [regexp -line {extracted tune points at tt, ss, ff from } $output] \
        [regexp {f0 of the ring node against VCTRL at tt, ss and ff on the schematic \(lines\), with the extracted block of the last sign-off run \(filled points\) and the f0_max limit of 3.1 GHz \(dashed\)\.} $page] \
        [file exists [file join $out ${winner}_vpp.png]]
} -result {0 {} 1 1 1}

test datasheet-command-winner-wiring {the winner's page lists the wiring bench's rows under their limits} -body {
    puts "   running kerf datasheet on the winner with a sign-off run that has the wiring bench"
    set report [fake_report {tt ss ff}]
    set values [slurp [file join $root tests fixtures signoff_values.csv]]
    set wiring [lrange [split [string trim [slurp [file join $root tests fixtures signoff_values_wiring.csv]]] \n] 1 end]
    kerf::run::spill [file join $report spec values.csv] "[string trimright $values \n]\n[join $wiring \n]\n"
    set winner [string trim [slurp [file join $root designs winner]]]
    lassign [datasheet_run datasheet_winner_wiring $winner --plain 1 --report $report] status output errors out
    set page [slurp [file join $out $winner.md]]
    list $status [regexp {### On each corner's own wiring} $page] \
        [regexp -line {^\| f0_max \| ss \| 2\.866 GHz \| at least 3\.1 GHz \| no \|$} $page] \
        [regexp -line {^\| f0_max \| ff \| 5\.417 GHz \| at least 3\.1 GHz \| yes \|$} $page] \
        [regexp -line {^\| first_crossing \| ss \| 0\.381 ns \| at most 0\.5 ns \| yes \|$} $page]
} -result {0 1 1 1 1}

test datasheet-command-winner-no-tune-log {the winner's page without the sign-off tune logs ends kerf datasheet} -body {
    puts "   running kerf datasheet on the winner with a sign-off run that has no tune log at ff"
    set report [fake_report {tt ss}]
    file copy [file join $root tests fixtures signoff_values.csv] [file join $report spec values.csv]
    set winner [string trim [slurp [file join $root designs winner]]]
    lassign [datasheet_run datasheet_winner_no_log $winner --plain 1 --report $report] status output errors out
    list $status [string trim $errors]
} -match glob -result {1 {kerf datasheet: sign-off tune log */spec/tune/ff/run.log: not found}}

test datasheet-command-unknown-variant {an unknown variant name lists the known ones} -body {
    puts "   running kerf datasheet on nosuch"
    lassign [run_kerf datasheet nosuch] status output errors
    list $status [string trim $errors]
} -result {1 {kerf datasheet: unknown variant 'nosuch' (known variants: buffer_pmos, buffer_resistor, inverter_pmos, inverter_resistor, plain)}}

test datasheet-command-garbled-limits {a garbled limits file ends kerf datasheet} -body {
    puts "   running kerf datasheet with a garbled limits file"
    lassign [datasheet_run datasheet_garbled plain --plain 1 --limits [case char_limits_not_key_value.toml]] status output errors
    list $status [string trim $errors]
} -match glob -result {1 {kerf datasheet: limits file */char_limits_not_key_value.toml: line 12 in a corner is not key = value}}

test datasheet-command-missing-sizes {a missing sizes file ends kerf datasheet} -body {
    puts "   running kerf datasheet with no sizes files"
    lassign [datasheet_run datasheet_no_sizes plain --plain 1 --designs $stub] status output errors
    list $status [string trim $errors]
} -match glob -result {1 {kerf datasheet: sizes file */plain.sizes: not found}}

test datasheet-command-no-record {a sizes file without the sizing record ends kerf datasheet} -body {
    puts "   running kerf datasheet on a sizes file that kerf size did not write"
    set designs [scratch datasheet_no_record]
    file copy [case rank_plain_no_record.sizes] [file join $designs plain.sizes]
    lassign [datasheet_run datasheet_no_record_run plain --plain 1 --designs $designs] status output errors
    list $status [string trim $errors]
} -match glob -result {1 {kerf datasheet: sizes file */plain.sizes: no sizing record; run kerf size again}}

test datasheet-command-missing-netlist {a missing netlist ends kerf datasheet} -body {
    puts "   running kerf datasheet with no netlist"
    lassign [datasheet_run datasheet_no_netlist plain --plain 1 --netlist [file join $stub none.spice]] status output errors
    list $status [string trim $errors]
} -match glob -result {1 {kerf datasheet: netlist */none.spice: not found; make netlist writes it}}

test datasheet-command-missing-figure {a bench run that prints no burst energy ends kerf datasheet} -body {
    puts "   running kerf datasheet on benches whose burst run prints no energy"
    lassign [datasheet_run datasheet_nofigure plain --plain 1 --corner tt --benches [case datasheet_benches_nofigure]] status output errors out
    list $status [string trim $errors] [file exists [file join $out plain.md]]
} -result {1 {kerf datasheet: burst tt: no energy_pj in the run's output} 0}

test datasheet-command-ngspice-failure {an ngspice failure ends kerf datasheet} -body {
    puts "   running kerf datasheet on benches whose off run fails"
    lassign [datasheet_run datasheet_ngspice_fails plain --plain 1 --corner tt --benches [case datasheet_benches_failrun]] status output errors out
    list $status [string trim $errors] [file exists [file join $out plain.md]]
} -match glob -result {1 {kerf datasheet: off tt: ngspice exited 3 (see */off_tt/run.log)} 0}

test datasheet-command-cace-failure {a cace that exits 1 ends kerf datasheet} -body {
    puts "   running kerf datasheet with a stand-in cace that fails"
    lassign [datasheet_run datasheet_cace_fails plain --corner tt --cace [file join $stub cace_fails]] status output errors out
    list $status [string trim $errors]
} -match glob -result {1 {kerf datasheet: cace exited 1 (see */cace.log)}}

test datasheet-command-cace-idle {a cace that exits 0 having run nothing ends kerf datasheet} -body {
    puts "   running kerf datasheet with a stand-in cace that runs nothing"
    lassign [datasheet_run datasheet_cace_idle plain --corner tt --cace [file join $stub cace_idle]] status output errors out
    list $status [string trim $errors]
} -match glob -result {1 {kerf datasheet: CACE runs folder * holds 0 RUN_ folders, not one}}

# CACE against the plain decks
# Both run inverter_pmos at tt on the same netlist and corner files, so every
# row's figure must agree to 0.01%, far inside a factor of 2 or a swapped
# sense; a margin of the other sign would differ in its figure as well.
test datasheet-cace-plain {CACE and the plain decks give every row of inverter_pmos at tt alike} -body {
    set figures {}
    foreach engine {cace plain} plain {0 1} {
        puts "   running kerf datasheet inverter_pmos at tt with $engine"
        set out [scratch datasheet_$engine]
        set work [file join build tests datasheet_$engine-[pid] work]
        lassign [run_kerf datasheet inverter_pmos --plain $plain --corner tt --out $out \
            --yaml [file join $out yaml] --work $work] status output errors
        if {$status} {
            error "kerf datasheet with $engine: $errors"
        }
        dict set figures $engine [kerf::sizes::read_dict [file join $root $work inverter_pmos figures.tcl] figures]
    }
    set compared 0
    set differing {}
    dict for {run values} [dict get $figures cace] {
        dict for {name value} $values {
            set other [dict get $figures plain $run $name]
            incr compared
            puts [format "   %-10s %-16s cace %-12s plain %s" $run $name $value $other]
            if {abs($value - $other) > 1e-4 * max(abs($value), 1e-12)} {
                lappend differing "$run $name"
            }
        }
    }
    list $compared $differing
} -result {9 {}}

# Against signoff's own deck
# The datasheet writes its own corner files; signoff's tune bench on the
# block's schematic netlist at ss (high resistors and capacitors, 1.71 V,
# 85 C) must give the same figures, to 0.1%.
test datasheet-signoff-ss {the plain datasheet decks of inverter_pmos at ss give signoff's tune figures on the schematic} -body {
    puts "   running kerf datasheet inverter_pmos --plain 1 --corner ss"
    set out [scratch datasheet_signoff]
    set work [file join build tests datasheet_signoff-[pid] work]
    lassign [run_kerf datasheet inverter_pmos --plain 1 --corner ss --out $out \
        --yaml [file join $out yaml] --work $work] status output errors
    if {$status} {
        error "kerf datasheet: $errors"
    }
    set ours [dict get [kerf::sizes::read_dict [file join $root $work inverter_pmos figures.tcl] figures] {tune ss}]
    puts "   running signoff sim tune --corner ss --schematic"
    set here [pwd]
    cd $::root
    set failed [catch {exec signoff sim signoff/uwb_ring.toml tune --corner ss --schematic \
        --out [file join $out signoff] 2>@1} text]
    cd $here
    set differing {}
    foreach name {f0_max_ghz tuning_ratio vpp_min_v out_vpp_min_v} {
        if {$failed || ![regexp "$name=(\\S+?)(,|\n|$)" $text -> theirs]} {
            error "signoff sim gave no $name: $text"
        }
        puts [format "   %-14s datasheet %-10s signoff %s" $name [dict get $ours $name] $theirs]
        if {abs([dict get $ours $name] / $theirs - 1.0) > 0.001} {
            lappend differing $name
        }
    }
    set differing
} -result {}

cleanupTests

# Charge pump equations, readers and bench
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::pump
package require kerf::bench
package require kerf::corners
package require kerf::characterise

# Give a figure to six digits
proc six {value} {
    return [format %.6g $value]
}

set corners [kerf::corners::read [file join $root signoff uwb_ring.limits.toml]]
set pdk_root [kit_root]
set work [scratch pump]

# Step and droop by hand
test pump-step-hand {2.5 uA for 2 ns on 1 pF is 5 mV, and 1 fC more is 6 mV} -body {
    list [six [kerf::pump::step_mv 2.5e-6 2e-9 1e-12]] [six [kerf::pump::step_mv 2.5e-6 2e-9 1e-12 1e-15]]
} -result {5 6}

test pump-current-hand {5 mV in 2 ns on 1 pF takes 2.5 uA, and 1.5 uA with 2 fC of inner charge} -body {
    list [six [kerf::pump::current_for_step 5 2e-9 1e-12]] [six [kerf::pump::current_for_step 5 2e-9 1e-12 2e-15]]
} -result {2.5e-06 1.5e-06}

test pump-droop-hand {1 pA on 1 pF drifts 0.001 mV/us, either sign} -body {
    list [six [kerf::pump::droop 1e-12 1e-12]] [six [kerf::pump::droop -1e-12 1e-12]]
} -result {0.001 0.001}

# Rows just past their limits
test pump-met-step {a 10.001 mV step misses the 10 mV row, 10 mV meets it} -body {
    list [kerf::pump::met 10.001 10] [kerf::pump::met 10 10] [kerf::pump::met 9.999 10]
} -result {0 1 1}

test pump-met-droop {a 1.001 mV/us drift misses the 1 mV/us row} -body {
    list [kerf::pump::met 1.001 1] [kerf::pump::met 0.999 1]
} -result {0 1}

test pump-row-max {the specification's pump rows give 10 mV and 1 mV/us} -body {
    set limits [file join $root signoff uwb_ring.limits.toml]
    list [kerf::pump::row_max $limits pump_step] [kerf::pump::row_max $limits hold_droop]
} -result {10 1}

test pump-row-missing {a row that the limits file lacks is an error} -body {
    kerf::pump::row_max [file join $root signoff uwb_ring.limits.toml] pump_nokit
} -returnCodes error -match glob -result {*no row pump_nokit}

# Largest of up and down
test pump-largest-down {up 5, down 6 gives the down step} -body {
    kerf::pump::largest 5.0 6.0
} -result {6.0 down}

test pump-largest-up {up 6, down 5 gives the up step} -body {
    kerf::pump::largest 6.0 5.0
} -result {6.0 up}

test pump-steps-up-first {the largest up and down come from different levels} -body {
    kerf::pump::steps {up_low 5.1 up_middle 5.3 up_high 4.7 down_low 4.9 down_middle 5.6 down_high 5.0} case
} -result {5.3 5.6}

test pump-steps-down-first {the same figures the other way round give the same picks} -body {
    kerf::pump::steps {up_low 4.7 up_middle 5.6 up_high 5.1 down_low 5.3 down_middle 4.9 down_high 5.0} case
} -result {5.6 5.3}

test pump-steps-wrong-sense {an up step that lowers the hold node is an error} -body {
    kerf::pump::steps {up_low 5.1 up_middle -5.3 up_high 4.7 down_low 4.9 down_middle 5.6 down_high 5.0} case
} -returnCodes error -result {case: the up step at the middle level is -5.3 mV, not a rise of the hold node}

test pump-steps-no-step {a down step of nothing is an error} -body {
    kerf::pump::steps {up_low 5.1 up_middle 5.3 up_high 4.7 down_low 4.9 down_middle 5.6 down_high 0} case
} -returnCodes error -result {case: the down step at the high level is 0 mV, not a fall of the hold node}

test pump-worst-leak {the largest leakage by size wins, in either order and sign} -body {
    list [kerf::pump::worst_leak {a 1e-12 b -3e-12 c 2e-12}] [kerf::pump::worst_leak {a -3e-12 b 1e-12 c 2e-12}] \
        [kerf::pump::worst_leak {a 2e-12 b 1e-12 c 3e-12}]
} -result {-3e-12 -3e-12 3e-12}

# Step run reader
test pump-log-good {a step run's six figures are read} -body {
    kerf::pump::steps [kerf::pump::read_log [slurp [case pump_steps_good.txt]] $kerf::pump::step_figures good] good
} -result {5.3 5.6}

test pump-log-missing {a step run without down_high is an error} -body {
    kerf::pump::read_log [slurp [case pump_steps_missing.txt]] $kerf::pump::step_figures missing
} -returnCodes error -result {missing: no down_high in the run's output}

test pump-log-garbled {a garbled figure is an error} -body {
    kerf::pump::read_log [slurp [case pump_steps_garbled.txt]] $kerf::pump::step_figures garbled
} -returnCodes error -result {garbled: down_high = '5.0.1' is not a number}

test pump-log-ngspice-error {an ngspice error line is an error, though every figure is there} -body {
    kerf::pump::read_log [slurp [case pump_steps_error.txt]] $kerf::pump::step_figures failed
} -returnCodes error -result {failed: ngspice: Error: measure after_up failed}

# MIM capacitance of the kit
test pump-mim-case {cap low of the case gives 1.78 fF/um^2 and 0.055 um, so 22 um is 0.865833 pF} -body {
    set mim [kerf::pump::mim_parse [slurp [case pump_mim_low.txt]] case]
    list [six [dict get $mim ca]] [six [dict get $mim dw]] [six [kerf::pump::capacitance $mim 22]]
} -result {1.78e-15 0.055 8.65833e-13}

test pump-mim-kit {the kit's nominal MIM gives 2 fF/um^2 and 0.15 um, so 22 um is 0.981245 pF} -body {
    set mim [kerf::pump::mim $pdk_root sky130A {}]
    list [six [dict get $mim ca]] [six [dict get $mim dw]] [six [kerf::pump::capacitance $mim 22]]
} -result {2e-15 0.15 9.81245e-13}

test pump-mim-no-dw {a parameters file without the edge growth is an error} -body {
    kerf::pump::mim_parse [slurp [case pump_mim_no_dw.txt]] case
} -returnCodes error -result {case: no sw_cap_mim_dw of the form {NOMINAL+corner_factor*SHIFT}}

test pump-mim-negative {a capacitance per area under zero is an error} -body {
    kerf::pump::mim_parse [slurp [case pump_mim_negative.txt]] case
} -returnCodes error -result {case: sw_cap_mim_ca is not positive}

test pump-mim-nokit {a kit without the parameters file is an error} -body {
    kerf::pump::mim $pdk_root nokit {}
} -returnCodes error -match glob -result {MIM parameters */nokit/libs.tech/combined/continuous/parameters_cap_nom.spice: not found}

test pump-side {1 pF at nominal takes a 22.22 um side, and 22.21 um falls short} -body {
    set mim [kerf::pump::mim $pdk_root sky130A {}]
    set side [kerf::pump::side $mim 1e-12]
    list $side [expr {[kerf::pump::capacitance $mim $side] >= 1e-12}] [expr {[kerf::pump::capacitance $mim 22.21] >= 1e-12}]
} -result {22.22 1 0}

test pump-bias-resistance {a 0.742 V gate and 4 x 1.5 uA leave 191.333 kohm from 1.89 V} -body {
    six [kerf::pump::bias_resistance 1.89 0.742 1.5e-6 4]
} -result 191333

test pump-bias-no-drop {a gate over the supply is an error} -body {
    kerf::pump::bias_resistance 1.8 1.9 1.5e-6 4
} -returnCodes error -match glob -result {*leaves no drop for the bias resistor*}

# Netlists of the hold capacitor
test pump-subckt-mim {the sizing decks draw a MIM capacitor as the kit's subcircuit} -body {
    set hold [kerf::sizes::topology [case hold.tcl]]
    set sizes [kerf::sizes::read [case hold_good.sizes] $hold]
    lsearch -inline -regexp [split [kerf::size::subckt hold $hold $sizes] \n] {^Xc1 }
} -result {Xc1 A B sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0}

test pump-netlist-hold {make netlist puts the sized hold capacitor between VCTRL and VSS} -body {
    set topology [kerf::sizes::topology [file join $root variants charge_pump.tcl]]
    set sizes [kerf::sizes::read [file join $root designs charge_pump.sizes] $topology]
    set text [slurp [file join $root build netlist charge_pump.spice]]
    if {![regexp -line {^Xhold (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)} $text -> top bottom w l]} {
        error "no hold capacitor in the netlist"
    }
    list $top $bottom [expr {$w == [dict get $sizes devices hold w]}] [expr {$l == [dict get $sizes devices hold l]}]
} -result {VCTRL VSS 1 1}

test pump-not-a-variant {the charge pump is no ring variant for the datasheets} -body {
    lassign [run_kerf datasheet charge_pump] status output errors
    list $status [lindex [split $errors \n] 0]
} -result {1 {kerf datasheet: unknown variant 'charge_pump' (known variants: buffer_pmos, buffer_resistor, inverter_pmos, inverter_resistor, plain)}}

# Hold capacitance from the rows
proc plan {leakage} {
    set topology [kerf::sizes::topology [file join $::root variants charge_pump.tcl]]
    set sizes [kerf::sizes::read [file join $::root designs charge_pump.sizes] $topology]
    set char [dict get [kerf::characterise::load [case pump_char_ff.tcl]] devices]
    set mim [kerf::pump::mim $::pdk_root sky130A low]
    return [kerf::pump::design $char $topology $sizes 10 1 $leakage $mim]
}

test pump-design-floor {with no leakage the 1 pF floor sets C, and I gives 5 mV with the inner charge} -body {
    set plan [plan 0.0]
    set step [kerf::pump::step_mv [dict get $plan current] 2e-9 [dict get $plan capacitance] \
        [tcl::mathfunc::max {*}[dict values [dict get $plan tails]]]]
    list [dict get $plan side] [expr {[dict get $plan capacitance] >= 1e-12 && [dict get $plan capacitance] < 1.001e-12}] [six $step]
} -result {23.65 1 5}

test pump-design-leakage {1 nA of leakage against the 0.5 mV/us aim asks for 2 pF: sqrt(2 pF / 1.78 fF/um^2) - 0.055 um, 33.47 um on the grid} -body {
    set plan [plan 1e-9]
    list [dict get $plan side] [expr {[dict get $plan capacitance] >= 2e-12}] \
        [expr {[kerf::pump::droop 1e-9 [dict get $plan capacitance]] <= 0.5}]
} -result {33.47 1 1}

# Pump bench on stand-in cells
# The stand-in pump is ideal, so the bench must print the hand step exactly:
# 1.8 uA for 2 ns on 1 pF is 3.6 mV; doubled it is 7.2 mV, swapped -3.6 mV.
proc bench_run {name} {
    puts "   running benches/pump.sp on tests/cases/pump_$name.spice at tt"
    set folder [file join $::work bench_$name]
    file mkdir $folder
    kerf::run::spill [file join $folder bench.sp] [kerf::bench::deck [slurp [file join $::root benches pump.sp]] \
        [dict get $::corners tt] $::pdk_root sky130A [case pump_$name.spice]]
    set log [dict get [kerf::run::logs [list [list $name $folder [file join $folder bench.sp]]] 1] $name]
    return [kerf::bench::require $log {step_up_mv step_down_mv step_mv droop_mv_per_us} "bench on $name"]
}

test pump-bench-ideal {the bench reads the ideal pump's 3.6 mV steps, as I t / C gives} -body {
    set figures [bench_run ideal]
    set hand [kerf::pump::step_mv 1.8e-6 2e-9 1e-12]
    list [six $hand] [six [dict get $figures step_up_mv]] [six [dict get $figures step_down_mv]] \
        [six [dict get $figures step_mv]] [expr {[dict get $figures droop_mv_per_us] < 0.01}]
} -result {3.6 3.6 3.6 3.6 1}

test pump-bench-doubled {twice the current reads 7.2 mV} -body {
    six [dict get [bench_run doubled] step_mv]
} -result 7.2

test pump-bench-swapped {UP and DN swapped read as steps of the wrong sign} -body {
    set figures [bench_run swapped]
    lmap name {step_up_mv step_down_mv step_mv} {six [dict get $figures $name]}
} -result {-3.6 -3.6 -3.6}

# The sized pump: equation against the step run
# At ff, the step corner, the equation with the sources' measured currents
# and the inner-node charge must come within 25% of each simulated step.
test pump-equation-against-run {the committed pump's up and down steps at ff come within 25% of (I t + q) / C} -body {
    puts "   running the leakage, bias and step decks of designs/charge_pump.sizes at ff"
    set topology [kerf::sizes::topology [file join $root variants charge_pump.tcl]]
    set sizes [kerf::sizes::read [file join $root designs charge_pump.sizes] $topology]
    set ring [file join $root build netlist uwb_ring.spice]
    lassign [kerf::pump::dc_figures [file join $work dc] $topology $sizes $corners $ring $pdk_root sky130A 2] \
        gate leakage up down
    lassign [kerf::pump::run_steps [file join $work steps] $topology $sizes $corners $ring $pdk_root sky130A] \
        step_up step_down
    set char [dict get [kerf::characterise::load [case pump_char_ff.tcl]] devices]
    set mim [kerf::pump::mim $pdk_root sky130A low]
    set capacitance [kerf::pump::capacitance $mim [dict get $sizes devices hold w]]
    set hand_up [kerf::pump::step_mv $up 2e-9 $capacitance [dict get [kerf::pump::tails $char $topology $sizes $up] up]]
    set hand_down [kerf::pump::step_mv $down 2e-9 $capacitance [dict get [kerf::pump::tails $char $topology $sizes $down] down]]
    puts [format "   up %.3f mV against %.3f mV by hand, down %.3f mV against %.3f mV" $step_up $hand_up $step_down $hand_down]
    list [expr {abs($step_up / $hand_up - 1) < 0.25}] [expr {abs($step_down / $hand_down - 1) < 0.25}]
} -result {1 1}

file delete -force $work
cleanupTests

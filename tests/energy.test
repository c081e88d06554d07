# Burst energy against the hand calculation
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::characterise
package require kerf::equations

set char [dict get [kerf::characterise::load [case energy_char_tt.tcl]] devices]
set tiny_topology [kerf::sizes::topology [case energy_topology.tcl]]
set tiny_sizes [kerf::sizes::read [case energy_tiny.sizes] $tiny_topology]

# Give a figure to six digits
proc six {value} {
    return [format %.6g $value]
}

# Read a case log
proc burst {name} {
    return [kerf::equations::parse_burst_log [slurp [case $name]]]
}

# Run kerf energy on a case log and netlist with the case sizes, limits and figures
proc run_energy {log netlist args} {
    puts "   running kerf energy on [file tail $log] and [file tail $netlist]"
    return [run_kerf energy --log $log --netlist $netlist --sizes [case energy_ring.sizes] \
        --limits [case energy_limits.toml] --char $::work {*}$args]
}

# Give the exit status and the ratio line of a run on the case ring
proc ratio {log} {
    lassign [run_energy [case $log] [case energy_ring.sp]] status output errors
    return [list $status [lsearch -inline -regexp [split $output \n] {^energy_ratio = }] [string trim $errors]]
}

set work [scratch energy]
file copy [case energy_char_tt.tcl] [file join $work tt.tcl]

# Hand figure of the inverter
test energy-tiny-parts {the inverter switches 1.95 fF of wiring, 2.6 fF of gates and 2.2 fF of junctions} -body {
    set parts [kerf::equations::switched_capacitance [slurp [case energy_tiny.sp]] \
        $tiny_topology $tiny_sizes $char 100e-15]
    lmap part {load wiring gates junctions total} {six [dict get $parts $part]}
} -result {1e-13 1.95e-15 2.6e-15 2.2e-15 1.0675e-13}

test energy-tiny-hand {the inverter's burst gives 8 cycles and 2.76696 pJ by hand} -body {
    set parts [kerf::equations::switched_capacitance [slurp [case energy_tiny.sp]] \
        $tiny_topology $tiny_sizes $char 100e-15]
    set log [burst energy_log_tiny.txt]
    set hand [kerf::equations::burst_energy [dict get $parts total] 1.8 [dict get $log period] 2e-9]
    list [dict get $log end] [six [dict get $hand cycles]] [six [dict get $hand energy]] [six [dict get $log energy]]
} -result {0 8 2.76696e-12 3e-12}

test energy-switching-nets {rails, EN, VCTRL, the delay chain and ground are quiet, any other net switches} -body {
    lmap net {VDD vss EN VCTRL dly1 dly2 en_dly en_dly_b 0 a b ring s1_bot f1 buf OUT} {
        kerf::equations::switching $net
    }
} -result {0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1}

# Pick of the end that draws more
test energy-pick-first {the first end drawing more gives its own period} -body {
    set log [burst energy_log_pick_first.txt]
    list [dict get $log end] [six [dict get $log period]] [six [dict get $log energy]]
} -result {0 2.5e-10 6.2e-12}

test energy-pick-second {the second end drawing more gives its own period} -body {
    set log [burst energy_log_pick_second.txt]
    list [dict get $log end] [six [dict get $log period]] [six [dict get $log energy]]
} -result {1.8 3e-10 6.2e-12}

test energy-pick-equal {on equal energies the end printed first is taken, as the bench does} -body {
    dict get [burst energy_log_equal.txt] end
} -result 0

test energy-pick-first-command {kerf energy uses the period of the first end when it draws more} -body {
    ratio energy_log_pick_first.txt
} -result {0 {energy_ratio = 0.9568} {}}

test energy-pick-second-command {kerf energy uses the period of the second end when it draws more} -body {
    ratio energy_log_pick_second.txt
} -result {0 {energy_ratio = 1.1481} {}}

# Band
test energy-band {the band runs from 0.7 to 1.3} -body {
    set kerf::equations::energy_band
} -result {0.7 1.3}

test energy-case-ring {the case ring switches 250 fF, 6.48 pJ over 8 cycles} -body {
    lassign [run_energy [case energy_log_band_low_inside.txt] [case energy_ring.sp]] status output
    regexp -all -inline -line {(?:C_total|cycles|E_hand) .*$} $output
} -result {{C_total      250.00 fF} {cycles        8.000 (2 ns at a period of 250.00 ps)} {E_hand       6.4800 pJ}}

test energy-band-low-inside {a ratio just over 0.7 passes} -body {
    ratio energy_log_band_low_inside.txt
} -result {0 {energy_ratio = 0.7008} {}}

test energy-band-low-past {a ratio just under 0.7 fails} -body {
    ratio energy_log_band_low_past.txt
} -result {1 {energy_ratio = 0.6992} {kerf energy: energy_pj over E_hand is 0.6992, outside the band 0.7 to 1.3}}

test energy-band-high-inside {a ratio just under 1.3 passes} -body {
    ratio energy_log_band_high_inside.txt
} -result {0 {energy_ratio = 1.2986} {}}

test energy-band-high-past {a ratio just over 1.3 fails} -body {
    ratio energy_log_band_high_past.txt
} -result {1 {energy_ratio = 1.3014} {kerf energy: energy_pj over E_hand is 1.3014, outside the band 0.7 to 1.3}}

# Garbled or missing log
test energy-log-missing {a missing log fails} -body {
    lassign [run_energy [file join $work none.log] [case energy_ring.sp]] status output errors
    list $status [string match "kerf energy: burst log *none.log: not found" [string trim $errors]] $output
} -result {1 1 {}}

test energy-log-no-total {a log with no energy_pj line is refused} -body {
    burst energy_log_no_total.txt
} -returnCodes error -result {log: no energy_pj line}

test energy-log-two-totals {a log with two energy_pj lines is refused} -body {
    burst energy_log_two_totals.txt
} -returnCodes error -result {log line 6: a second energy_pj line}

test energy-log-garbled-energy {a burst energy that is not a number is refused} -body {
    burst energy_log_garbled_energy.txt
} -returnCodes error -result {log line 2: energy '6.2q' is not a number}

test energy-log-garbled-period {a period that is not a number is refused} -body {
    burst energy_log_garbled_period.txt
} -returnCodes error -result {log line 1: period '25O' is not a number}

test energy-log-garbled-total {an energy_pj that is not a number is refused} -body {
    burst energy_log_garbled_total.txt
} -returnCodes error -result {log line 5: energy_pj '6.2.1' is not a number}

test energy-log-unparsed {an energy line of another burst is refused} -body {
    burst energy_log_unparsed.txt
} -returnCodes error -result {log line 2: unparsed line 'energy 6.2 pJ in burst 2 at vctrl 0 V'}

test energy-log-no-period {an energy line whose end has no period line is refused} -body {
    burst energy_log_no_period.txt
} -returnCodes error -result {log: no period line at vctrl 1.8 V}

test energy-log-period-not-found {an end whose period the bench did not find is refused} -body {
    burst energy_log_period_not_found.txt
} -returnCodes error -result {log line 3: the ring gave no period at vctrl 1.8 V, so its cycles are not known}

test energy-log-no-energy {a period line whose end has no energy line is refused} -body {
    burst energy_log_no_energy.txt
} -returnCodes error -result {log: no energy line at vctrl 1.8 V}

test energy-log-two-periods {two period lines at one end are refused} -body {
    burst energy_log_two_periods.txt
} -returnCodes error -result {log line 2: a second period line at vctrl 0 V}

test energy-log-zero-energy {a zero energy at the end that draws less is refused} -body {
    burst energy_log_zero_energy.txt
} -returnCodes error -result {log line 4: energy 0 is not positive}

test energy-log-negative-energy {a negative energy is refused} -body {
    burst energy_log_negative_energy.txt
} -returnCodes error -result {log line 2: energy -6.2 is not positive}

test energy-log-infinite-energy {an infinite energy is refused} -body {
    burst energy_log_infinite_energy.txt
} -returnCodes error -result {log line 2: energy 'inf' is not a number}

test energy-log-zero-total {a zero energy_pj is refused} -body {
    burst energy_log_zero_total.txt
} -returnCodes error -result {log line 5: energy_pj 0 is not positive}

test energy-log-negative-period {a negative period is refused} -body {
    burst energy_log_negative_period.txt
} -returnCodes error -result {log line 1: period -250 is not positive}

test energy-log-zero-period {a zero period is refused} -body {
    burst energy_log_zero_period.txt
} -returnCodes error -result {log line 3: period 0 is not positive}

test energy-log-nan-period {a period of nan is refused} -body {
    burst energy_log_nan_period.txt
} -returnCodes error -result {log line 1: period 'nan' is not a number}

test energy-log-mismatch {an energy_pj other than the larger burst energy is refused} -body {
    burst energy_log_mismatch.txt
} -returnCodes error -result {log: energy_pj 5.8 is not the larger burst energy, 6.2 pJ at vctrl 0 V}

test energy-log-ngspice-error {an ngspice error in the log is refused} -body {
    burst energy_log_ngspice_error.txt
} -returnCodes error -result {log line 2: ngspice error 'Error: measure  charge  (INTEG) : out of interval'}

test energy-log-empty {an empty log is refused} -body {
    kerf::equations::parse_burst_log {}
} -returnCodes error -result {log: no energy_pj line}

# Garbled or missing netlist
test energy-netlist-missing {a missing netlist fails} -body {
    lassign [run_energy [case energy_log_pick_first.txt] [file join $work none.spice]] status output errors
    list $status [string match "kerf energy: extracted netlist *none.spice: not found" [string trim $errors]] $output
} -result {1 1 {}}

test energy-cap-garbled {a capacitor value that is not a number is refused} -body {
    kerf::equations::wiring_capacitance [slurp [case energy_cap_garbled.sp]] netlist
} -returnCodes error -result {netlist line 4: unparsed capacitor 'C1 ring__n1 b__n2 1.5e-1S'}

test energy-cap-no-value {a capacitor with no value is refused} -body {
    kerf::equations::wiring_capacitance [slurp [case energy_cap_no_value.sp]] netlist
} -returnCodes error -result {netlist line 4: unparsed capacitor 'C1 ring__n1 b__n2'}

test energy-cap-infinite {an infinite capacitor is refused} -body {
    kerf::equations::wiring_capacitance [slurp [case energy_cap_infinite.sp]] netlist
} -returnCodes error -result {netlist line 4: unparsed capacitor 'C1 ring__n1 b__n2 inf'}

test energy-cap-negative {a negative capacitor is refused} -body {
    kerf::equations::wiring_capacitance [slurp [case energy_cap_negative.sp]] netlist
} -returnCodes error -result {netlist line 4: capacitor C1 has value -1.5e-15, not positive}

test energy-cap-garbled-command {kerf energy fails on a capacitor value that is not a number} -body {
    lassign [run_energy [case energy_log_pick_first.txt] [case energy_cap_garbled.sp]] status output errors
    list $status [string match "kerf energy: extracted netlist *energy_cap_garbled.sp line 4: unparsed capacitor *" [string trim $errors]] $output
} -result {1 1 {}}

test energy-cap-quiet {a netlist with no capacitor on a switching net is refused} -body {
    kerf::equations::wiring_capacitance [slurp [case energy_quiet.sp]] netlist
} -returnCodes error -result {netlist: no capacitor on a switching net}

# Figures out of range
test energy-zero-load {a zero load is refused} -body {
    kerf::equations::switched_capacitance [slurp [case energy_tiny.sp]] $tiny_topology $tiny_sizes $char 0
} -returnCodes error -result {load capacitance 0 is not positive}

test energy-zero-capacitance {a zero switched capacitance is refused} -body {
    kerf::equations::burst_energy 0.0 1.8 250e-12 2e-9
} -returnCodes error -result {switched capacitance 0.0 is not positive}

test energy-infinite-capacitance {an infinite switched capacitance is refused} -body {
    kerf::equations::burst_energy Inf 1.8 250e-12 2e-9
} -returnCodes error -result {switched capacitance 'Inf' is not a number}

test energy-negative-period-hand {a negative period is refused by the hand figure} -body {
    kerf::equations::burst_energy 250e-15 1.8 -250e-12 2e-9
} -returnCodes error -result {period -250e-12 is not positive}

test energy-missing-cache {a missing characterisation fails} -body {
    lassign [run_kerf energy --log [case energy_log_pick_first.txt] --netlist [case energy_ring.sp] \
        --sizes [case energy_ring.sizes] --limits [case energy_limits.toml] --char [file join $work none]] status output errors
    list $status [string match "kerf energy: characterisation cache file *tt.tcl: not found" [string trim $errors]] $output
} -result {1 1 {}}

test energy-unknown-corner {a corner missing from the limits file fails} -body {
    lassign [run_energy [case energy_log_pick_first.txt] [case energy_ring.sp] --corner ss] status output errors
    list $status [string trim $errors] $output
} -result {1 {kerf energy: no corner ss (corners: tt)} {}}

test energy-no-log-option {kerf energy without --log exits 1 with its usage} -body {
    lassign [run_kerf energy --netlist [case energy_ring.sp]] status output errors
    list $status [string trim $errors]
} -result {1 {usage: kerf energy --log RUN_LOG --netlist EXTRACTED ?--sizes FILE? ?--corner NAME? ?--limits FILE? ?--char DIRECTORY?}}

file delete -force $work
cleanupTests

# Trend check, output reader and decks
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::trend

set relative {relative 0.0005}
set absolute {absolute 0.0005}

# Trend check
test trend-check-rises {f0 that rises at every step as x falls passes} -body {
    puts "   checking 5.16, 4.83 and 4.49 GHz at 0, 0.3 and 0.6 V"
    kerf::trend::check {{0 5.16e9} {0.3 4.83e9} {0.6 4.49e9}} f0 rises $relative
} -match glob -result {f0 rises as x falls: 0.6 to 0.3 +7.039%, 0.3 to 0 +6.395%}

test trend-check-falls {Vpp that falls at every step as x falls passes, in any order of input} -body {
    list [kerf::trend::check {{0.6 1.715} {0 1.568} {0.3 1.636}} vpp falls $absolute] \
        [kerf::trend::check {{0.3 1.636} {0.6 1.715} {0 1.568}} vpp falls $absolute]
} -result [lrepeat 2 {vpp falls as x falls: 0.6 to 0.3 -0.079, 0.3 to 0 -0.068}]

test trend-check-reversed-ascending {f0 that falls as x falls fails, points given by rising x} -body {
    kerf::trend::check {{0 4.49e9} {0.3 4.83e9} {0.6 5.16e9}} f0 rises $relative
} -returnCodes error -result {f0 does not rise as x falls from 0.6 to 0.3: 5.16e+09 to 4.83e+09, -6.395%, not past the resolution 0.05% (0.6: 5.16e+09, 0.3: 4.83e+09, 0: 4.49e+09)}

test trend-check-reversed-descending {f0 that falls as x falls fails, points given by falling x} -body {
    kerf::trend::check {{0.6 5.16e9} {0.3 4.83e9} {0 4.49e9}} f0 rises $relative
} -returnCodes error -result {f0 does not rise as x falls from 0.6 to 0.3: 5.16e+09 to 4.83e+09, -6.395%, not past the resolution 0.05% (0.6: 5.16e+09, 0.3: 4.83e+09, 0: 4.49e+09)}

test trend-check-reversed-vpp {Vpp that rises as x falls fails in both orders of input} -body {
    set messages {}
    foreach points {{{1 1.7} {2 1.6} {4 1.5}} {{4 1.5} {2 1.6} {1 1.7}}} {
        catch {kerf::trend::check $points vpp falls $absolute} message
        lappend messages $message
    }
    set messages
} -result [lrepeat 2 {vpp does not fall as x falls from 4 to 2: 1.5 to 1.6, +0.1, not past the resolution 0.0005 (4: 1.5, 2: 1.6, 1: 1.7)}]

test trend-check-reversed-middle {one reversed step among good ones fails and names its step} -body {
    kerf::trend::check {{0 5.0e9} {0.3 4.9e9} {0.6 4.95e9} {0.9 4.5e9}} f0 rises $relative
} -returnCodes error -match glob -result {f0 does not rise as x falls from 0.6 to 0.3: 4.95e+09 to 4.9e+09, -1.010%, *}

test trend-check-flat {a flat f0 fails in both orders of input} -body {
    set messages {}
    foreach points {{{0 4.3e9} {0.3 4.3e9} {0.6 4.3e9}} {{0.6 4.3e9} {0.3 4.3e9} {0 4.3e9}}} {
        catch {kerf::trend::check $points f0 rises $relative} message
        lappend messages $message
    }
    set messages
} -result [lrepeat 2 {f0 does not rise as x falls from 0.6 to 0.3: 4.3e+09 to 4.3e+09, +0.000%, not past the resolution 0.05% (0.6: 4.3e+09, 0.3: 4.3e+09, 0: 4.3e+09)}]

test trend-check-flat-vpp {a flat Vpp fails in both orders of input} -body {
    set messages {}
    foreach points {{{1 1.6} {2 1.6} {4 1.6}} {{4 1.6} {2 1.6} {1 1.6}}} {
        catch {kerf::trend::check $points vpp falls $absolute} message
        lappend messages $message
    }
    set messages
} -result [lrepeat 2 {vpp does not fall as x falls from 4 to 2: 1.6 to 1.6, +0, not past the resolution 0.0005 (4: 1.6, 2: 1.6, 1: 1.6)}]

test trend-check-relative-under {an f0 step of 0.049% against a resolution of 0.05% fails} -body {
    puts [format "   checking f0 4e9 to %.6g Hz" [expr {4e9 / (1 - 0.00049)}]]
    kerf::trend::check [list {0.6 4.0e9} [list 0.3 [expr {4.0e9 / (1 - 0.00049)}]] {0 5e9}] f0 rises $relative
} -returnCodes error -match glob -result {f0 does not rise as x falls from 0.6 to 0.3: 4e+09 to 4.00196e+09, +0.049%, not past the resolution 0.05% *}

test trend-check-relative-over {an f0 step of 0.051% against a resolution of 0.05% passes} -body {
    kerf::trend::check [list {0.6 4.0e9} [list 0.3 [expr {4.0e9 / (1 - 0.00051)}]] {0 5e9}] f0 rises $relative
} -match glob -result {f0 rises as x falls: 0.6 to 0.3 +0.051%, *}

test trend-check-absolute-under {a Vpp step of 0.49 mV against a resolution of 0.5 mV fails} -body {
    kerf::trend::check {{4 1.7} {2 1.69951} {1 1.5}} vpp falls $absolute
} -returnCodes error -match glob -result {vpp does not fall as x falls from 4 to 2: 1.7 to 1.69951, -0.00049, not past the resolution 0.0005 *}

test trend-check-absolute-over {a Vpp step of 0.51 mV against a resolution of 0.5 mV passes} -body {
    kerf::trend::check {{4 1.7} {2 1.69949} {1 1.5}} vpp falls $absolute
} -result {vpp falls as x falls: 4 to 2 -0.00051, 2 to 1 -0.1995}

test trend-check-two-points {two points are too few for a trend} -body {
    kerf::trend::check {{0 5.16e9} {0.6 4.49e9}} f0 rises $relative
} -returnCodes error -result {f0 trend needs three points or more, not 2: {0 5.16e9} {0.6 4.49e9}}

test trend-check-not-number {a figure that is not a number fails} -body {
    kerf::trend::check {{0 5.16e9} {0.3 4.8x9} {0.6 4.49e9}} f0 rises $relative
} -returnCodes error -result {f0 trend point '0.3 4.8x9' is not two numbers}

test trend-check-infinite {an infinite figure fails} -body {
    kerf::trend::check {{0 Inf} {0.3 4.8e9} {0.6 4.49e9}} f0 rises $relative
} -returnCodes error -result {f0 trend point '0 Inf' is not two numbers}

test trend-check-not-pair {a point that is not {x value} fails} -body {
    kerf::trend::check {{0 5.16e9} {0.3} {0.6 4.49e9}} f0 rises $relative
} -returnCodes error -result {f0 trend point '0.3' is not {x value}}

test trend-check-equal-x {the same x twice fails} -body {
    kerf::trend::check {{0 5.16e9} {0.3 4.8e9} {0.30 4.49e9}} f0 rises $relative
} -returnCodes error -match glob -result {f0 trend has x 0.3 twice *}

test trend-check-bad-resolution {a resolution that is neither absolute nor relative is refused} -body {
    kerf::trend::check {{0 5.16e9} {0.3 4.8e9} {0.6 4.49e9}} f0 rises {percent 0.05}
} -returnCodes error -result {trend resolution 'percent 0.05' is not {absolute A} or {relative R} with A or R a number of at least 0}

test trend-check-bad-direction {a direction other than rises or falls is refused} -body {
    kerf::trend::check {{0 5.16e9} {0.3 4.8e9} {0.6 4.49e9}} f0 grows $relative
} -returnCodes error -result {trend direction 'grows' is not rises or falls}

test trend-resolutions {each measure has a resolution that check takes} -body {
    dict for {figure resolution} $kerf::trend::resolution {
        lappend kinds $figure [lindex $resolution 0] [expr {[lindex $resolution 1] > 0}]
    }
    set kinds
} -result {f0 relative 1 vpp absolute 1}

# Output reader
set values {0 0.3 0.6}

test trend-parse-good {every value is read, keyed as it was asked for} -body {
    kerf::trend::parse [slurp [case trend_output_good.txt]] {0.0 0.30 0.6}
} -result {0.0 {f0 5161870000.0 vpp 1.56784} 0.30 {f0 4833260000.0 vpp 1.63625} 0.6 {f0 4487630000.0 vpp 1.71526}}

test trend-parse-missing-measure {a trend line with no vpp fails} -body {
    kerf::trend::parse [slurp [case trend_output_missing_measure.txt]] $values
} -returnCodes error -result {trend output line 'trend 0.3 f0 4.83326E+09' is not 'trend VALUE f0 F vpp V'}

test trend-parse-missing-value {output with no line for one value fails} -body {
    kerf::trend::parse [slurp [case trend_output_missing_value.txt]] $values
} -returnCodes error -result {trend output has no figures at value 0.3}

test trend-parse-garbled {a trend line with a unit in it fails} -body {
    kerf::trend::parse [slurp [case trend_output_garbled.txt]] $values
} -returnCodes error -result {trend output line 'trend 0.3 f0 4.83326E+09 GHz vpp 1.63625' is not 'trend VALUE f0 F vpp V'}

test trend-parse-not-number {a vpp that is not a number fails} -body {
    kerf::trend::parse [slurp [case trend_output_not_number.txt]] $values
} -returnCodes error -result {trend output line 'trend 0.3 f0 4.83326E+09 vpp vpp': vpp 'vpp' is not a number}

test trend-parse-infinite {an infinite f0 fails} -body {
    kerf::trend::parse [slurp [case trend_output_infinite.txt]] $values
} -returnCodes error -result {trend output line 'trend 0.3 f0 inf vpp 1.63625': f0 'inf' is not a number}

test trend-parse-duplicate {a value printed twice fails} -body {
    kerf::trend::parse [slurp [case trend_output_duplicate.txt]] $values
} -returnCodes error -result {trend output has value 0.3 twice}

test trend-parse-not-asked {a value that was not asked for fails} -body {
    kerf::trend::parse [slurp [case trend_output_good.txt]] {0 0.3 0.9}
} -returnCodes error -result {trend output line 'trend 0.6 f0 4.48763E+09 vpp 1.71526': value 0.6 was not asked for}

test trend-parse-no-done {output with no end line fails} -body {
    kerf::trend::parse [slurp [case trend_output_no_done.txt]] $values
} -returnCodes error -result {trend output has no end line; the run did not finish}

test trend-parse-error-line {an ngspice error line fails} -body {
    kerf::trend::parse [slurp [case trend_output_error_line.txt]] $values
} -returnCodes error -result {trend output has an ngspice error: 'Error: measure  probe_top  : out of interval'}

test trend-parse-empty {empty output fails} -body {
    kerf::trend::parse {} $values
} -returnCodes error -result {trend output has no end line; the run did not finish}

# Resistor scaling
test trend-scale-double {a factor of 2 takes L=1.2 to 2.4 and L=0.75 on a continuation line to 1.5} -body {
    set scaled [kerf::trend::scale [slurp [case trend_resistor.spice]] 2]
    list [lsearch -inline -all -glob [split $scaled \n] *res_high_po*] \
        [lsearch -inline -all -glob [split $scaled \n] {+ L=*}]
} -result {{{Xfb1 ring f1 VSS sky130_fd_pr__res_high_po_0p35 L=2.4 mult=1 m=1} {Xfb2 a f2 VSS sky130_fd_pr__res_high_po_0p69}} {{+ L=1.5 mult=1 m=1}}}

test trend-scale-others-untouched {every line but the two resistor L lines is left as it is} -body {
    set original [split [slurp [case trend_resistor.spice]] \n]
    set scaled [split [kerf::trend::scale [slurp [case trend_resistor.spice]] 4] \n]
    set changed {}
    foreach before $original after $scaled {
        if {$before ne $after} {
            lappend changed $after
        }
    }
    list [llength $original] [llength $scaled] $changed
} -result {11 11 {{Xfb1 ring f1 VSS sky130_fd_pr__res_high_po_0p35 L=4.8 mult=1 m=1} {+ L=3 mult=1 m=1}}}

test trend-scale-one {a factor of 1 leaves the netlist as it is} -body {
    set text [slurp [case trend_resistor.spice]]
    expr {[kerf::trend::scale $text 1] eq $text}
} -result 1

test trend-scale-no-resistor {a netlist with no high-poly resistor fails} -body {
    kerf::trend::scale [slurp [case trend_resistor_none.spice]] 2
} -returnCodes error -result {netlist has no sky130_fd_pr__res_high_po* instance to scale}

test trend-scale-expression {a resistor L that is an expression fails} -body {
    kerf::trend::scale [slurp [case trend_resistor_bad_length.spice]] 2
} -returnCodes error -result {resistor line 'Xfb1 ring f1 VSS sky130_fd_pr__res_high_po_0p35 L='lfb*2' mult=1 m=1': L ''lfb*2'' is not a positive number}

test trend-scale-bad-factor {a factor that is not a positive number fails} -body {
    list [catch {kerf::trend::scale [slurp [case trend_resistor.spice]] 0} message] $message \
        [catch {kerf::trend::scale [slurp [case trend_resistor.spice]] two} message] $message
} -result {1 {resistor factor '0' is not a positive number} 1 {resistor factor 'two' is not a positive number}}

# Decks
test trend-deck-vctrl {a vctrl deck sets each value in turn and prints it} -body {
    set deck [split [kerf::trend::deck /x/inverter_pmos.spice inverter_pmos vctrl {0 0.3 0.6} ring /kit] \n]
    list [lsearch -inline -all -glob $deck alterparam*] [lsearch -inline -all -glob $deck {echo "trend *}] \
        [lsearch -inline -all -glob $deck tran*] [lsearch -inline -glob $deck .lib*] \
        [lsearch -inline -glob $deck Xdut*] [lsearch -inline -glob $deck Cload*] [lsearch -inline -glob $deck .include*]
} -result {{{alterparam vc = 0} {alterparam vc = 0.3} {alterparam vc = 0.6}} {{echo "trend 0 f0 $&f0 vpp $&vpp"} {echo "trend 0.3 f0 $&f0 vpp $&vpp"} {echo "trend 0.6 f0 $&f0 vpp $&vpp"} {echo "trend done"}} {{tran 2p 6n 0 2p} {tran 2p 6n 0 2p} {tran 2p 6n 0 2p}} {.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt} {Xdut vdd vss en vctrl out inverter_pmos} {Cload out 0 100f} {.include /x/inverter_pmos.spice}}

test trend-deck-probe {the probe names the node of the Vpp measures, and f0 stays on ring} -body {
    set deck [split [kerf::trend::deck n.spice buffer_pmos vctrl {0} buf /kit 1p] \n]
    list [lsearch -inline -all -glob $deck {meas tran probe_*}] [lsearch -inline -all -glob $deck {*rise=*}] \
        [lsearch -inline -all -glob $deck tran*]
} -result {{{meas tran probe_top max v(xdut.buf) from=4n to=6n} {meas tran probe_bottom min v(xdut.buf) from=4n to=6n}} {{  meas tran third when v(xdut.ring)=$vmid rise=3} {  meas tran seventh when v(xdut.ring)=$vmid rise=7}} {{tran 1p 6n 0 1p}}}

test trend-deck-resistor {a resistor deck runs its one factor at VCTRL 0 and prints the factor} -body {
    set deck [split [kerf::trend::deck scaled.spice inverter_resistor resistor {2} ring /kit] \n]
    list [lsearch -inline -all -glob $deck alterparam*] [lsearch -inline -all -glob $deck {.param vc=*}] \
        [lsearch -inline -all -glob $deck {echo "trend *}]
} -result {{} {{.param vc=0}} {{echo "trend 2 f0 $&f0 vpp $&vpp"} {echo "trend done"}}}

test trend-deck-resistor-several {a resistor deck of more than one factor is refused} -body {
    kerf::trend::deck scaled.spice inverter_resistor resistor {1 2 4} ring /kit
} -returnCodes error -result {a resistor sweep runs one deck a factor, not 3 factors}

test trend-deck-bad-probe {a probe other than ring or buf is refused} -body {
    kerf::trend::deck n.spice inverter_pmos vctrl {0 0.3 0.6} out /kit
} -returnCodes error -result {trend probe 'out' is not one of ring, buf}

test trend-deck-bad-value {a value that is not a number is refused} -body {
    kerf::trend::deck n.spice inverter_pmos vctrl {0 0.3V 0.6} ring /kit
} -returnCodes error -result {trend vctrl value '0.3V' is not a number}

test trend-prepare-resistor {a resistor sweep writes one scaled netlist and one deck a factor} -setup {
    set work [scratch trend-prepare]
    set kit [file join $work kit]
    file mkdir [file join $kit sky130A libs.tech combined]
    close [open [file join $kit sky130A libs.tech combined sky130.lib.spice] w]
} -body {
    set tasks [kerf::trend::prepare [case trend_resistor.spice] trend_cell resistor {1 2 4} ring $kit $work]
    set rows {}
    foreach task $tasks {
        lassign $task key folder deck values
        set netlist [slurp [file join $folder trend_cell.spice]]
        regexp {res_high_po_0p35 L=(\S+)} $netlist -> length
        set include [lsearch -inline -glob [split [slurp $deck] \n] .include*]
        lappend rows [list $key $values $length [expr {$include eq ".include [file join $folder trend_cell.spice]"}]]
    }
    set rows
} -cleanup {
    file delete -force $work
} -result {{factor_1 1 1.2 1} {factor_2 2 2.4 1} {factor_3 4 4.8 1}}

test trend-prepare-missing-netlist {a sweep of a netlist that is not there fails} -body {
    kerf::trend::prepare [file join $root build netlist nokit_cell.spice] nokit_cell vctrl {0 0.3 0.6} ring [kit_root] [file join $root build tests]
} -returnCodes error -match glob -result {no netlist at */build/netlist/nokit_cell.spice}

test trend-prepare-missing-kit {a sweep with no kit models fails} -body {
    kerf::trend::prepare [case trend_resistor.spice] trend_cell resistor {1 2} ring [file join $root build nokit] [file join $root build tests]
} -returnCodes error -match glob -result {no kit models at */build/nokit/sky130A/libs.tech/combined/sky130.lib.spice}

cleanupTests

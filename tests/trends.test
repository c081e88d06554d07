# Trends of f0 and Vpp on the schematic netlists
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::trend

set work [scratch trends]

# Control voltages of the pmos variants
# The feedback PMOS turns off above about 1 V, where f0 and Vpp flatten.
# A vctrl sweep of inverter_pmos at tt from 0 to 1.2 V in 0.2 V steps gave
# f0 steps of 4% to 5% and Vpp steps of 42 to 53 mV up to 0.6 V, 1% and
# 18 mV from 0.8 to 1.0 V, and 0.02% and 5 mV from 1.0 to 1.2 V. Steps of
# 0.3 V from 0 to 0.6 V keep f0 and Vpp over a hundred times past the
# resolutions of kerf::trend.
set vctrl_values {0 0.3 0.6}

# Resistor factors: 1, 2 and 4 times the drawn L of every feedback resistor
set resistor_factors {1 2 4}

# Measure one sweep, print each value's figures, and check both trends
# x falls as VCTRL or R falls, so f0 must rise and Vpp fall as x falls.
proc trends {cell sweep values probe} {
    set netlist [file join $::root build netlist $cell.spice]
    puts "   running the $sweep sweep of $cell at tt: [join $values {, }], Vpp of $probe"
    set figures [kerf::trend::measure $netlist $cell $sweep $values $probe [kit_root] \
        [file join $::work $cell] 1]
    set f0_points {}
    set vpp_points {}
    foreach value $values {
        set f0 [dict get $figures $value f0]
        set vpp [dict get $figures $value vpp]
        puts [format "   %s %s: f0 %.4f GHz, vpp %.4f V" $sweep $value [expr {$f0 / 1e9}] $vpp]
        lappend f0_points [list $value $f0]
        lappend vpp_points [list $value $vpp]
    }
    set results [list \
        [kerf::trend::check $f0_points f0 rises [dict get $kerf::trend::resolution f0]] \
        [kerf::trend::check $vpp_points vpp falls [dict get $kerf::trend::resolution vpp]]]
    foreach result $results {
        puts "   $result"
    }
    return $results
}

test trends-inverter_pmos {inverter_pmos: f0 rises and Vpp of ring falls as VCTRL falls} -body {
    trends inverter_pmos vctrl $vctrl_values ring
} -match glob -result {{f0 rises as x falls: *} {vpp falls as x falls: *}}

test trends-buffer_pmos {buffer_pmos: f0 rises and Vpp of buf falls as VCTRL falls} -body {
    trends buffer_pmos vctrl $vctrl_values buf
} -match glob -result {{f0 rises as x falls: *} {vpp falls as x falls: *}}

test trends-inverter_resistor {inverter_resistor: f0 rises and Vpp of ring falls as R falls} -body {
    trends inverter_resistor resistor $resistor_factors ring
} -match glob -result {{f0 rises as x falls: *} {vpp falls as x falls: *}}

test trends-buffer_resistor {buffer_resistor: f0 rises and Vpp of buf falls as R falls} -body {
    trends buffer_resistor resistor $resistor_factors buf
} -match glob -result {{f0 rises as x falls: *} {vpp falls as x falls: *}}

# Keep the scratch directory when a case failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}

cleanupTests

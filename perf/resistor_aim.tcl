# Resistor feedback against Vpp and OUT swing
# Usage: tclsh perf/resistor_aim.tcl ?VARIANT? ?SCALE FRACTION ...?
# Prints the equations' and ngspice's f0 and Vpp, and ngspice's OUT swing,
# at ss, fs and ff with the feedback on, for each design point.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kerf::characterise
package require kerf::size

set variant inverter_resistor
set points {1.0 0.13 2.5 0.02 2.5 0.05 2.5 0.1}
if {[llength $argv]} {
    set points [lassign $argv variant]
}
if {![llength $points] || [llength $points] % 2} {
    puts stderr "usage: tclsh perf/resistor_aim.tcl ?VARIANT? ?SCALE FRACTION ...?"
    exit 1
}

# Take the kit root from the environment or the Makefile
set pdk_root {}
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {}} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set channel [open [file join $root Makefile] r]
    regexp -line {^PDK_ROOT\s*\?=\s*(\S+)\s*$} [read $channel] -> pdk_root
    close $channel
}
if {$pdk_root eq {}} {
    puts stderr "PDK_ROOT is unset and the Makefile gives no default"
    exit 1
}

# Read the specification and the device figures
set topology [kerf::sizes::topology [file join $root variants $variant.tcl]]
set specification [kerf::size::specification $topology [file join $root signoff uwb_ring.limits.toml] \
    [file join $root designs extraction_loss.tcl]]
set targets [dict get $specification targets]
set chars [kerf::characterise::figures [dict get $specification corners] \
    [dict keys [kerf::size::needed $targets]] [file join $root build char]]

# Simulate each point and print it beside the equations
set index 0
foreach {scale fraction} $points {
    incr index
    puts "running $variant at scale $scale um, fraction $fraction"
    flush stdout
    lassign [kerf::size::predict $topology $chars $scale $fraction] widths figures
    set sizes [kerf::size::assemble $topology $variant $widths]
    lassign [kerf::size::simulate $topology $sizes [dict get $specification corners] $targets \
        [file join $root build perf resistor_aim $index] $pdk_root sky130A 2] simulated count
    foreach corner {ss fs ff} {
        if {![dict exists $simulated $corner low]} continue
        puts [format "%s %.3f %.3f %s: equations f0 %.3f GHz vpp %.3f V, ngspice f0 %.3f GHz vpp %.3f V out %.3f V" \
            $variant $scale $fraction $corner \
            [expr {[dict get $figures $corner low f0] / 1e9}] [dict get $figures $corner low vpp] \
            [expr {[dict get $simulated $corner low f0] / 1e9}] [dict get $simulated $corner low vpp] \
            [dict get $simulated $corner low out]]
    }
}

# Resistor groups and the loss script
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::paths

set core [slurp [case loss_core.sp]]
set one_bulk [slurp [case loss_one_bulk.sp]]
set usage {usage: tclsh perf/loss.tcl EXTRACTED ?SCHEMATIC? ?-jobs 2?}

# Give the lines a group changes, failing if any other line changes
proc changes {text group} {
    set before [split $text \n]
    set after [split [kerf::paths::short_group $text $group] \n]
    if {[llength $before] != [llength $after]} {
        error "[llength $before] lines before, [llength $after] after"
    }
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    return $changed
}

# Tell whether a resistor is in a group
proc member {text name group} {
    return [expr {$name in [kerf::paths::group_resistors $text $group]}]
}

# Run perf/loss.tcl, giving exit status and output
proc run_loss {args} {
    set command [list [info nameofexecutable] [file join $::root perf loss.tcl] {*}$args]
    if {[info exists ::stub]} {
        set command [list env PATH=$::stub:$::env(PATH) PDK_ROOT=$::stub {*}$command]
    }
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

# Members of each group
test loss-members-ring {ring takes every resistor on a, b and ring} -body {
    kerf::paths::group_resistors $core ring
} -result {R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11}

test loss-members-ring-gate {ring_gate takes the ring resistors on a gate terminal} -body {
    kerf::paths::group_resistors $core ring_gate
} -result {R2 R3 R7 R8 R9 R11}

test loss-members-ring-channel {ring_channel takes the ring resistors on a drain or source terminal} -body {
    kerf::paths::group_resistors $core ring_channel
} -result {R0 R1 R4 R5 R9 R10}

test loss-members-supply {supply takes every resistor on VDD and VSS} -body {
    kerf::paths::group_resistors $core supply
} -result {R12 R13 R14 R15 R16 R17 R18}

test loss-members-supply-channel {supply_channel takes the supply resistors on a drain or source terminal} -body {
    kerf::paths::group_resistors $core supply_channel
} -result {R12 R15 R16 R18}

test loss-members-supply-bulk {supply_bulk takes the supply resistors on a bulk terminal} -body {
    kerf::paths::group_resistors $core supply_bulk
} -result {R13 R17 R18}

test loss-members-other {other takes resistors within one net outside the ring and supplies} -body {
    kerf::paths::group_resistors $core other
} -result {R19 R20}

test loss-ring-gate-or-channel {a gate resistor and a channel resistor on net a each fall in their own group} -body {
    list [member $core R2 ring_gate] [member $core R2 ring_channel] \
        [member $core R0 ring_gate] [member $core R0 ring_channel]
} -result {1 0 0 1}

test loss-supply-bulk-or-channel {a bulk resistor and a channel resistor on VDD each fall in their own group} -body {
    list [member $core R13 supply_bulk] [member $core R13 supply_channel] \
        [member $core R12 supply_bulk] [member $core R12 supply_channel]
} -result {1 0 0 1}

test loss-between-nets {a resistor joining two nets is in no group} -body {
    lmap group [dict keys $kerf::paths::groups] {member $core R21 $group}
} -result {0 0 0 0 0 0 0}

# Shorted text
test loss-short-ring {ring changes only the values of its resistors, on a continuation line too} -body {
    changes $core ring
} -result {{R0 a__d1 a__m 0.001} {R1 a__d2 a__m 0.001} {R2 a__m a__g1 0.001} {R3  a__m   a__g2   0.001   } {R4 b__d1 b__d2 0.001} {R5 b__d1 b__m 0.001} {R6 b__m b__n 0.001} {R7 b__n b__g1 0.001} {+ 0.001} {R9 ring ring__g1 0.001} {R10 ring__d ring__m 0.001} {R11 ring__m ring__g2 0.001}}

test loss-short-ring-gate {ring_gate changes only the values of its resistors} -body {
    changes $core ring_gate
} -result {{R2 a__m a__g1 0.001} {R3  a__m   a__g2   0.001   } {R7 b__n b__g1 0.001} {+ 0.001} {R9 ring ring__g1 0.001} {R11 ring__m ring__g2 0.001}}

test loss-short-ring-channel {ring_channel changes only the values of its resistors} -body {
    changes $core ring_channel
} -result {{R0 a__d1 a__m 0.001} {R1 a__d2 a__m 0.001} {R4 b__d1 b__d2 0.001} {R5 b__d1 b__m 0.001} {R9 ring ring__g1 0.001} {R10 ring__d ring__m 0.001}}

test loss-short-supply {supply changes only the values of its resistors} -body {
    changes $core supply
} -result {{R12 VDD VDD__s1 0.001} {R13 VDD VDD__w1 0.001} {R14 VDD VDD__m 0.001} {R15 VDD__m VDD__s2 0.001} {R16 VSS VSS__s1 0.001} {R17 VSS VSS__w2 0.001} {R18 VSS__s2 VSS__w1 0.001}}

test loss-short-supply-channel {supply_channel changes only the values of its resistors} -body {
    changes $core supply_channel
} -result {{R12 VDD VDD__s1 0.001} {R15 VDD__m VDD__s2 0.001} {R16 VSS VSS__s1 0.001} {R18 VSS__s2 VSS__w1 0.001}}

test loss-short-supply-bulk {supply_bulk changes only the values of its resistors} -body {
    changes $core supply_bulk
} -result {{R13 VDD VDD__w1 0.001} {R17 VSS VSS__w2 0.001} {R18 VSS__s2 VSS__w1 0.001}}

test loss-short-other {other changes only the values of its resistors} -body {
    changes $core other
} -result {{R19 foot__d foot__s 0.001} {R20 EN EN__g 0.001}}

test loss-short-whole-text {putting the values of other back gives the netlist byte for byte} -body {
    set shorted [kerf::paths::short_group $core other]
    string equal $core [string map {"foot__s 0.001" "foot__s 20" "EN__g 0.001" "EN__g 15"} $shorted]
} -result 1

test loss-one-bulk {a group with one resistor shorts it} -body {
    list [kerf::paths::group_resistors $one_bulk supply_bulk] [changes $one_bulk supply_bulk]
} -result {R3 {{R3 VDD VDD__w 0.001}}}

# Refusals
test loss-unknown-group {an unknown group is refused} -body {
    kerf::paths::short_group $core rings
} -returnCodes error -result {unknown resistor group 'rings', expected one of ring, ring_gate, ring_channel, supply, supply_channel, supply_bulk, other}

test loss-empty-channel {a group with no resistors is refused} -body {
    kerf::paths::short_group $one_bulk supply_channel
} -returnCodes error -result {resistor group supply_channel: no resistors in the netlist}

test loss-empty-other {other with no resistors is refused} -body {
    kerf::paths::group_resistors $one_bulk other
} -returnCodes error -result {resistor group other: no resistors in the netlist}

test loss-garbled-value {a resistor value that is not a number is refused, outside the group too} -body {
    kerf::paths::short_group [slurp [case loss_garbled_value.sp]] ring
} -returnCodes error -result {netlist line 8: unparsed resistor 'R2 foot foot__s 2O'}

test loss-no-value {a resistor line without its value is refused} -body {
    kerf::paths::group_resistors [slurp [case loss_no_value.sp]] ring
} -returnCodes error -result {netlist line 6: unparsed resistor 'R1 ring__d ring__g'}

# Deck
test loss-deck-clean {the deck has a title and no model, corner, cell or machine path} -body {
    set lines [split [slurp [file join $root perf f0_ss.sp]] \n]
    list [string index [lindex $lines 0] 0] \
        [lsearch -all -inline -regexp $lines {(?i)^\s*\.(lib|include|inc|temp|param\s+vdd)\M}] \
        [lsearch -all -inline -regexp $lines {/(work|tmp|opt)/|CELL|0\.855}]
} -result {* {} {}}

# Script
test loss-script-usage {the script with no arguments exits 1 with its usage} -body {
    puts "   running perf/loss.tcl"
    run_loss
} -result [list 1 $usage]

test loss-script-bad-jobs {the script with -jobs 0 exits 1 with its usage} -body {
    puts "   running perf/loss.tcl -jobs 0"
    run_loss [case loss_core.sp] -jobs 0
} -result [list 1 $usage]

test loss-script-three-netlists {the script with three netlists exits 1 with its usage} -body {
    puts "   running perf/loss.tcl with three netlists"
    run_loss [case loss_core.sp] [case loss_core.sp] [case loss_core.sp]
} -result [list 1 $usage]

test loss-script-missing {the script on a missing netlist exits 1} -body {
    puts "   running perf/loss.tcl on a missing netlist"
    run_loss [case loss_absent.sp]
} -match glob -result {1 {loss: netlist */loss_absent.sp: not found}}

test loss-script-garbled {the script on a garbled netlist exits 1 before any run} -body {
    puts "   running perf/loss.tcl on a garbled netlist"
    run_loss [case loss_garbled_value.sp]
} -match glob -result {1 {loss: netlist */loss_garbled_value.sp line 8: unparsed resistor 'R2 foot foot__s 2O'}}

# Script with a stand-in ngspice
# The stand-in prints f0 = 3.0 for the unchanged netlist, nothing for
# ring_gate, 3.3 with exit status 3 for supply and 3.3 for the rest, so no
# simulator runs.
set stub [scratch loss_stub]
file mkdir [file join $stub sky130A libs.tech combined]
close [open [file join $stub sky130A libs.tech combined sky130.lib.spice] w]
set channel [open [file join $stub ngspice] w]
puts $channel {#!/bin/sh
case "$2" in
  */extracted.sp) echo "f0 = 3.0" ;;
  */ring_gate.sp) echo "f0 = " ;;
  */supply.sp) echo "f0 = 3.3"; exit 3 ;;
  *) echo "f0 = 3.3" ;;
esac}
close $channel
file attributes [file join $stub ngspice] -permissions 0755

test loss-script-table {a run with no f0 or a failed exit is failed, the others are compared with the unchanged netlist} -body {
    puts "   running perf/loss.tcl with a stand-in ngspice"
    lassign [run_loss [case loss_core.sp] -jobs 1] status output
    list $status [lsearch -all -inline -glob [split $output \n] |*]
} -result {1 {{| Netlist | Resistors shorted | f0 (GHz) | Change (%) |} |---|---|---|---| {| extracted (loss_core.sp) | 0 | 3.000 | +0.0 |} {| ring | 12 | 3.300 | +10.0 |} {| ring_gate | 6 | failed: no f0 in build/loss/loss_core/ring_gate.log |  |} {| ring_channel | 6 | 3.300 | +10.0 |} {| supply | 7 | failed: ngspice exited 3; see build/loss/loss_core/supply.log |  |} {| supply_channel | 4 | 3.300 | +10.0 |} {| supply_bulk | 3 | 3.300 | +10.0 |} {| other | 2 | 3.300 | +10.0 |}}}

test loss-script-deck {the runner adds the corner and the cell after the title of the deck} -body {
    lrange [split [slurp [file join $root build loss loss_core ring.sp]] \n] 0 5
} -result [list {* uwb_ring f0 at VCTRL 0 V} \
    ".lib [file join $stub sky130A libs.tech combined sky130.lib.spice] ss" .temp\ 85 .param\ vdd=1.71 \
    ".include [file join $root build loss loss_core ring.spice]" {Vdd vdd 0 {vdd}}]

test loss-script-empty-group {a group with no resistors is a failed row and the script exits 1} -body {
    puts "   running perf/loss.tcl with a stand-in ngspice on loss_one_bulk.sp"
    lassign [run_loss [case loss_one_bulk.sp]] status output
    list $status [lsearch -all -inline -glob [split $output \n] {| supply_channel*}]
} -result {1 {{| supply_channel |  | failed: resistor group supply_channel: no resistors in the netlist |  |}}}

# Remove the stand-in and the folders of its runs
file delete -force $stub [file join $root build loss loss_core] [file join $root build loss loss_one_bulk]
cleanupTests

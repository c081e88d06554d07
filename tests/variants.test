# Resistor and buffer variants, and the Vpp check
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::characterise
package require kerf::size

set limits [file join $root signoff uwb_ring.limits.toml]

# Sizes text of the committed inverter_resistor with one device changed
proc resistor_sizes {name size} {
    set topology [kerf::sizes::topology [file join $::root variants inverter_resistor.tcl]]
    set sizes [kerf::sizes::read [file join $::root designs inverter_resistor.sizes] $topology]
    dict set sizes devices $name $size
    set path [file join [scratch sizes] inverter_resistor.sizes]
    kerf::run::spill $path [kerf::size::sizes_text $sizes {}]
    return [list $path $topology]
}

# Low-end figures by corner
proc lows {args} {
    set figures {}
    foreach {corner vpp} $args {
        dict set figures $corner low [dict create f0 4e9 vpp $vpp out 1.5]
    }
    return $figures
}

test variants-sizes-all {every variant's committed sizes read against its topology} -body {
    set read {}
    foreach variant {plain inverter_pmos inverter_resistor buffer_resistor buffer_pmos} {
        puts "reading designs/$variant.sizes"
        set topology [kerf::sizes::topology [file join $root variants $variant.tcl]]
        kerf::sizes::read [file join $root designs $variant.sizes] $topology
        lappend read $variant
    }
    llength $read
} -result 5

test variants-resistor-body {a resistor body the kit does not draw is refused} -body {
    lassign [resistor_sizes fb1 {w 0.5 l 2.0 nf 1}] path topology
    kerf::sizes::read $path $topology
} -returnCodes error -match glob -result "*resistor fb1 has width 0.5 um, not a body width of the kit*"

test variants-resistor-length-short {a resistor just under the least length is refused} -body {
    lassign [resistor_sizes fb1 {w 0.35 l 0.49 nf 1}] path topology
    kerf::sizes::read $path $topology
} -returnCodes error -match glob -result "*resistor fb1 has length 0.49 um, under the minimum 0.5 um*"

test variants-resistor-length-least {a resistor at the least length is taken} -body {
    lassign [resistor_sizes fb1 {w 0.35 l 0.5 nf 1}] path topology
    dict get [kerf::sizes::read $path $topology] devices fb1 l
} -result 0.5

test variants-resistor-fingers {a resistor of two bodies is refused} -body {
    lassign [resistor_sizes fb1 {w 0.35 l 2.0 nf 2}] path topology
    kerf::sizes::read $path $topology
} -returnCodes error -match glob -result "*resistor fb1 has nf 2*"

test variants-resistor-model {a resistor's model follows its body} -body {
    list [kerf::sizes::model res 0.35] [kerf::sizes::model res 1.41]
} -result {sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__res_high_po_1p41}

# The kit's model gives R = rcon + rsheet L for the 0.35 um body, 590 + 1112 L
# ohm at tt before its voltage terms, which move it by a few percent at the
# half supply that the characterisation puts across it.
test variants-resistor-hand {characterised resistance of a 0.35 um by 4 um body against the kit's formula} -body {
    set corner [kerf::corners::get [kerf::corners::read $limits] tt]
    set cache [kerf::characterise::load [file join $root build char tt.tcl] $corner]
    set measured [kerf::equations::resistance [dict get $cache devices] 0.35 4.0]
    set hand [expr {589.99 + 1112.41 * 4.0}]
    puts [format "R at tt: characterised %.1f ohm, hand %.1f ohm" $measured $hand]
    expr {abs($measured / $hand - 1.0) < 0.10}
} -result 1

test variants-tunable {only a PMOS with its gate on VCTRL tunes} -body {
    lmap variant {plain inverter_pmos inverter_resistor buffer_resistor buffer_pmos} {
        kerf::size::tunable [kerf::sizes::topology [file join $root variants $variant.tcl]]
    }
} -result {0 1 0 0 1}

test variants-buffer-miller {buffer feedback lowers the swing of buf and so the ring's load} -body {
    set topology [kerf::sizes::topology [file join $root variants buffer_resistor.tcl]]
    set sizes [kerf::sizes::read [file join $root designs buffer_resistor.sizes] $topology]
    set corner [kerf::corners::get [kerf::corners::read $limits] tt]
    set char [dict get [kerf::characterise::load [file join $root build char tt.tcl] $corner] devices]
    set with [kerf::equations::ring $char $topology $sizes 1.8 low]
    set without [kerf::equations::ring $char $topology $sizes 1.8 off]
    puts [format "buf swing %.3f V with the resistor, %.3f V without; ring node %.2f fF and %.2f fF" \
        [dict get $with swings buf] [dict get $without swings buf] \
        [expr {[dict get $with capacitances ring] * 1e15}] [expr {[dict get $without capacitances ring] * 1e15}]]
    list [expr {[dict get $with swings buf] < [dict get $without swings buf]}] \
        [expr {[dict get $with capacitances ring] < [dict get $without capacitances ring]}]
} -result {1 1}

test variants-vpp-just-under {a Vpp just under the floor is reported} -body {
    kerf::size::vpp_under [lows tt 0.8999 ss 1.2] {tt ss} 0.9
} -result {{tt 0.8999}}

test variants-vpp-just-over {a Vpp just over the floor passes} -body {
    kerf::size::vpp_under [lows tt 0.9001 ss 1.2] {tt ss} 0.9
} -result {}

test variants-vpp-worst-first {the least Vpp comes first, in either order} -body {
    list [kerf::size::vpp_under [lows tt 0.5 ss 0.8] {tt ss} 0.9] \
        [kerf::size::vpp_under [lows tt 0.8 ss 0.5] {tt ss} 0.9]
} -result {{{tt 0.5} {ss 0.8}} {{ss 0.5} {tt 0.8}}}

test variants-vpp-missing {a corner with no figure fails} -body {
    kerf::size::vpp_under [lows tt 1.2] {tt ss} 0.9
} -returnCodes error -result {no ring Vpp at corner ss}

test variants-vpp-garbled {a Vpp that is not a number fails} -body {
    kerf::size::vpp_under [lows tt 1.2 ss oops] {tt ss} 0.9
} -returnCodes error -result {ring Vpp at corner ss is 'oops', not a number}

test variants-vpp-no-netlist {kerf vpp without a netlist ends with exit 1} -body {
    lassign [run_kerf vpp inverter_resistor --netlist [file join [scratch vpp] none.spice]] status output errors
    list $status [string match "*netlist*not found*" $errors]
} -result {1 1}

test variants-vpp-bad-name {kerf vpp refuses a variant name that is no file name} -body {
    lassign [run_kerf vpp ../plain] status output errors
    list $status [string match "*may hold only letters*" $errors]
} -result {1 1}

test variants-vpp-clean-tt {the clean inverter_resistor passes its Vpp check at tt} -body {
    lassign [run_kerf vpp inverter_resistor --corner tt --jobs 1 --work [scratch vpp_tt]] status output errors
    puts $output
    list $status [string match "*at or over the floor*" $output]
} -result {0 1}

cleanupTests

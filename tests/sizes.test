# Sizes and topology readers
source [file join [file dirname [file normalize [info script]]] common.tcl]

set inverter [kerf::sizes::topology [case inverter.tcl]]

# Refusals of the sizes reader
test sizes-missing-file {a missing sizes file is refused} -body {
    kerf::sizes::read [case absent.sizes] $inverter
} -returnCodes error -match glob -result {sizes file */absent.sizes: not found}

test sizes-garbled {a garbled dict is refused} -body {
    kerf::sizes::read [case garbled.sizes] $inverter
} -returnCodes error -match glob -result {sizes file */garbled.sizes: not a Tcl dict}

test sizes-missing-device {a device left out is refused} -body {
    kerf::sizes::read [case missing_device.sizes] $inverter
} -returnCodes error -match glob -result {sizes file */missing_device.sizes: device n1 is missing}

test sizes-negative-width {a negative width is refused} -body {
    kerf::sizes::read [case negative_width.sizes] $inverter
} -returnCodes error -match glob -result {sizes file *: device p1 has width -1.0 um, not positive}

test sizes-zero-width {a zero width is refused} -body {
    kerf::sizes::read [case zero_width.sizes] $inverter
} -returnCodes error -match glob -result {sizes file *: device n1 has width 0 um, not positive}

test sizes-unknown-kit {a kit that does not exist is refused} -body {
    kerf::sizes::read [case nokit.sizes] $inverter
} -returnCodes error -match glob -result {sizes file *: unknown kit nokit (known kits: sky130A)}

test sizes-short-length {a length under the minimum is refused} -body {
    kerf::sizes::read [case short_length.sizes] $inverter
} -returnCodes error -match glob -result {sizes file *: device n1 has length 0.14 um, under the minimum 0.15 um}

test sizes-narrow-finger {a finger width just under 0.42 um is refused} -body {
    kerf::sizes::read [case narrow_finger.sizes] $inverter
} -returnCodes error -match glob -result {sizes file *: device p1 has finger width 0.419 um (w / nf), under the minimum 0.42 um}

# Acceptances of the sizes reader
test sizes-finger-at-minimum {a finger width just at 0.42 um is accepted} -body {
    dict get [kerf::sizes::read [case finger_at_minimum.sizes] $inverter] devices p1
} -result {w 1.26 l 0.15 nf 3}

test sizes-integer-fingers {whole-number w 2 and nf 4 give 0.5 um fingers and are accepted} -body {
    dict get [kerf::sizes::read [case integer_fingers.sizes] $inverter] devices p1
} -result {w 2 l 0.15 nf 4}

# MIM capacitor sizes
set hold [kerf::sizes::topology [case hold.tcl]]

test sizes-mim-least {a 2 um square MIM capacitor is accepted} -body {
    dict get [kerf::sizes::read [case hold_good.sizes] $hold] devices c1
} -result {w 2.0 l 2.0 nf 1}

test sizes-mim-small {a MIM side just under 2 um is refused} -body {
    kerf::sizes::read [case hold_small.sizes] $hold
} -returnCodes error -match glob -result {sizes file *: capacitor c1 has a side of 1.99 um, under the least 2.0 um}

test sizes-mim-fingers {a MIM capacitor of two plates is refused} -body {
    kerf::sizes::read [case hold_fingers.sizes] $hold
} -returnCodes error -match glob -result {sizes file *: capacitor c1 has nf 2; a capacitor has one plate}

test sizes-committed-pump {the committed charge_pump sizes are accepted} -body {
    set topology [kerf::sizes::topology [file join $root variants charge_pump.tcl]]
    set sizes [kerf::sizes::read [file join $root designs charge_pump.sizes] $topology]
    list [dict get $sizes variant] [dict size [dict get $sizes devices]] [dict get $topology block]
} -result {charge_pump 14 pump}

test sizes-committed {the committed uwb_ring sizes are accepted} -body {
    set topology [kerf::sizes::topology [file join $root variants inverter_pmos.tcl]]
    set sizes [kerf::sizes::read [file join $root designs uwb_ring.sizes] $topology]
    list [dict get $sizes kit] [dict size [dict get $sizes devices]]
} -result {sky130A 33}

test topology-nand-stage {stage 1 is a NAND of ring and EN, with the reset device as its EN pull-up} -body {
    set devices [dict get [kerf::sizes::topology [file join $root variants inverter_pmos.tcl]] devices]
    lmap name {s1_p reset s1_n s1_foot} {
        set device [dict get $devices $name]
        list $name [dict get $device kind] [dict get $device d] [dict get $device g] [dict get $device s]
    }
} -result {{s1_p pfet a ring VDD} {reset pfet a EN VDD} {s1_n nfet a ring s1_bot} {s1_foot nfet s1_bot EN VSS}}

# Refusals of the topology reader
test topology-no-gate {a device without a g entry is refused} -body {
    kerf::sizes::topology [case no_gate.tcl]
} -returnCodes error -match glob -result {topology file */no_gate.tcl: device p1 has no g}

test topology-unknown-kind {a device of an unknown kind is refused} -body {
    kerf::sizes::topology [case unknown_kind.tcl]
} -returnCodes error -match glob -result {topology file */unknown_kind.tcl: device p1 has unknown kind jfet}

cleanupTests

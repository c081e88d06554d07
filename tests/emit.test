# Emitter and xschem netlist
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::emit

set topology [kerf::sizes::topology [file join $root variants inverter_pmos.tcl]]
set sizes [kerf::sizes::read [file join $root designs uwb_ring.sizes] $topology]
set netlist_path [file join $root build netlist uwb_ring.spice]

# Parse a spice subcircuit into its ports, instances and stray lines
proc parse_netlist {path} {
    set lines {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set parsed [dict create subckt {} instances {} stray {}]
    foreach line $lines {
        set words [regexp -all -inline {[^\s=]+='[^']*'|\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            .subckt {dict set parsed subckt [lrange $words 1 end]}
            .ends {}
            X* {
                set name [string range [lindex $words 0] 1 end]
                set parameters {}
                set positional {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        dict set parameters [string tolower $key] $value
                    } else {
                        lappend positional $word
                    }
                }
                dict set parsed instances $name [dict create \
                    nets [lrange $positional 0 end-1] \
                    model [lindex $positional end] \
                    parameters $parameters]
            }
            default {dict lappend parsed stray $line}
        }
    }
    return $parsed
}

# Compare two numbers to a part in a million
proc same_number {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
}

# Second reading of the xschem netlist
test emit-netlist-present {make netlist has written the netlist} -body {
    if {![file exists $netlist_path]} {
        error "no netlist at build/netlist/uwb_ring.spice: run make netlist first"
    }
    set netlist [parse_netlist $netlist_path]
    dict size [dict get $netlist instances]
} -result [tcl::mathop::+ {*}[lmap {name size} [dict get $sizes devices] {dict get $size nf}]]

testConstraint netlist [file exists $netlist_path]
if {[testConstraint netlist]} {
    set netlist [parse_netlist $netlist_path]
}

# Gather finger instances NAME_fK under their device NAME
proc fingers_of {netlist} {
    set devices {}
    dict for {name instance} [dict get $netlist instances] {
        regsub {_f[0-9]+$} $name {} device
        dict lappend devices $device $instance
    }
    return $devices
}

test emit-netlist-ports {the subcircuit has the topology's ports in order} -constraints netlist -body {
    dict get $netlist subckt
} -result [list uwb_ring {*}[dict get $topology ports]]

test emit-netlist-only-kit-devices {the netlist holds only kit transistors} -constraints netlist -body {
    set foreign [dict get $netlist stray]
    dict for {name instance} [dict get $netlist instances] {
        if {[dict get $instance model] ni {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} {
            lappend foreign $name
        }
    }
    set foreign
} -result {}

test emit-netlist-device-set {the netlist has exactly the topology's devices} -constraints netlist -body {
    lsort [dict keys [fingers_of $netlist]]
} -result [lsort [dict keys [dict get $topology devices]]]

dict for {name device} [dict get $topology devices] {
    set size [dict get $sizes devices $name]
    test emit-netlist-$name "netlist device $name matches its sizes and nets" -constraints netlist -body {
        set devices [fingers_of $netlist]
        if {![dict exists $devices $name]} {
            error "device $name not in the netlist"
        }
        set instances [dict get $devices $name]
        set problems {}
        set nets [list [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b]]
        set total 0.0
        foreach instance $instances {
            set parameters [dict get $instance parameters]
            if {[dict get $instance nets] ne $nets} {
                lappend problems "nets [dict get $instance nets], want $nets"
            }
            if {[dict get $instance model] ne [kerf::sizes::model [dict get $device kind]]} {
                lappend problems "model [dict get $instance model]"
            }
            foreach key {w l nf} {
                if {![dict exists $parameters $key]} {
                    lappend problems "no $key"
                }
            }
            if {![dict exists $parameters w]} continue
            set total [expr {$total + [dict get $parameters w]}]
            if {![same_number [dict get $parameters l] [dict get $size l]]} {
                lappend problems "l [dict get $parameters l], want [dict get $size l]"
            }
            if {[dict get $parameters nf] != 1} {
                lappend problems "nf [dict get $parameters nf] on one finger"
            }
            if {[dict exists $parameters m] && [dict get $parameters m] != 1} {
                lappend problems "m [dict get $parameters m]"
            }
        }
        if {[llength $instances] != [dict get $size nf]} {
            lappend problems "[llength $instances] fingers, want [dict get $size nf]"
        }
        if {![same_number $total [dict get $size w]]} {
            lappend problems "total width $total, want [dict get $size w]"
        }
        join $problems {; }
    } -result {}
}

# Emission from changed sizes
test emit-changed-width {a device made twice as wide shows in the schematic} -setup {
    set directory [scratch emit]
} -body {
    set wider [expr {2 * [dict get $sizes devices s1_p w]}]
    set changed $sizes
    dict set changed devices s1_p w $wider
    set sizes_path [file join $directory uwb_ring.sizes]
    set channel [open $sizes_path w]
    dict for {key value} $changed {
        puts $channel [list $key $value]
    }
    close $channel

    lassign [run_kerf emit uwb_ring -sizes $sizes_path -dir $directory] status output errors
    set schematic [slurp [file join $directory uwb_ring.sch]]
    regexp {\{name=s1_p_f1\nW=([^\n]+)\n} $schematic -> emitted
    set fingers [dict get $sizes devices s1_p nf]
    list $status $errors [same_number [expr {$emitted * $fingers}] $wider]
} -cleanup {
    file delete -force $directory
} -result {0 {} 1}

test emit-header {both generated files say where they came from} -setup {
    set directory [scratch emit]
} -body {
    kerf::emit::write uwb_ring $topology $sizes $directory
    set notes {}
    foreach extension {sch sym} {
        set lines [split [slurp [file join $directory uwb_ring.$extension]] \n]
        lappend notes [string match "v \{xschem version=*" [lindex $lines 0]] \
            [string match "*Generated by bin/kerf emit*" [lindex $lines 1]]
    }
    set notes
} -cleanup {
    file delete -force $directory
} -result {1 1 1 1}

test emit-symbol-pins {the symbol has the ports as pins in order} -setup {
    set directory [scratch emit]
} -body {
    kerf::emit::write uwb_ring $topology $sizes $directory
    set pins {}
    foreach {match pin} [regexp -all -inline {name=(\w+) dir=\w+} [slurp [file join $directory uwb_ring.sym]]] {
        lappend pins $pin
    }
    set pins
} -cleanup {
    file delete -force $directory
} -result [dict get $topology ports]

cleanupTests

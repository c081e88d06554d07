# Driver-to-gate resistance of the ring nodes
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::paths

set ring [kerf::sizes::topology [case ring_topology.tcl]]

# Give the rows of a case netlist as rounded text
proc rows {name} {
    set netlist [kerf::paths::read_netlist [case $name]]
    return [lmap row [kerf::paths::table $netlist $::ring {a b ring}] {
        dict with row {
            format "%s %s %s %d %.3f %.3f %.3f" $node $driver $load $fingers $mean $max $tied
        }
    }]
}

# Give the rows of one node, driver and load
proc pick {rows node driver load} {
    return [lsearch -all -inline -glob $rows "$node $driver $load *"]
}

# Round a list of resistances
proc round {values} {
    return [lmap value $values {format %.4f $value}]
}

# Run an ngspice deck and give the voltage of one node
proc ngspice_voltage {deck node} {
    lassign [ngspice_run $deck] failed output
    if {$failed} {
        error "ngspice failed on $deck:\n$output"
    }
    if {![regexp -nocase "\\mv\\($node\\)\\s*=\\s*(\\S+)" $output -> voltage]} {
        error "ngspice gave no v($node) in:\n$output"
    }
    return $voltage
}

# Copy the resistors of one net from a case netlist
proc net_resistors {name net} {
    set lines {}
    foreach line [split [slurp [case $name]] \n] {
        if {[regexp "^R\\S*\\s+$net\(__\\S*\)?\\s+$net\(__\\S*\)?\\s" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Resistor networks
test paths-series {100 and 200 ohm in series give 300 ohm} -body {
    round [kerf::paths::resistance {{s m 100} {m t 200}} {s} {t}]
} -result {300.0000}

test paths-parallel {100 and 300 ohm in parallel give 75 ohm} -body {
    round [kerf::paths::resistance {{s t 100} {t s 300}} {s} {t}]
} -result {75.0000}

test paths-bridge {an unbalanced Wheatstone bridge gives 17000/71 ohm} -body {
    set bridge {{s m1 100} {s m2 200} {m1 t 300} {m2 t 400} {m1 m2 500}}
    round [kerf::paths::resistance $bridge {s} {t}]
} -result {239.4366}

test paths-tied-source {two source nodes tied together act as one} -body {
    set resistors {{s1 t 100} {s2 t 100} {s1 s2 1000}}
    round [kerf::paths::resistance $resistors {s1 s2} {t s1}]
} -result {50.0000 0.0000}

test paths-several-targets {each target is solved on its own} -body {
    round [kerf::paths::resistance {{s m 100} {m t1 200} {m t2 50}} {s} {t1 t2 m}]
} -result {300.0000 150.0000 100.0000}

test paths-tie {tied gates are renamed to one node} -body {
    round [kerf::paths::resistance [kerf::paths::tie {{s g1 100} {s g2 100} {g1 g2 50}} {g1 g2} load] {s} {load}]
} -result {50.0000}

test paths-net {Magic pieces of a net map back to the net} -body {
    lmap node {a a__1 ring__label0xt4 b__a_2866_1076t16 VSS} {kerf::paths::net $node}
} -result {a a ring b VSS}

# Refusals of the solver
test paths-no-path {a target with no resistive path from the driver is refused} -body {
    kerf::paths::resistance {{s m 100} {t u 200}} {s} {t}
} -returnCodes error -result {no resistive path to t}

test paths-unknown-target {a target on no resistor is refused} -body {
    kerf::paths::resistance {{s m 100}} {s} {t}
} -returnCodes error -result {no resistive path to t}

test paths-zero-ohm {a zero-ohm resistor off the source is refused} -body {
    kerf::paths::resistance {{s m 100} {m t 0}} {s} {t}
} -returnCodes error -result {zero-ohm resistor between m and t}

# Worst and mean in both orders
test paths-far-first {the far finger first gives max 500 and mean 300} -body {
    pick [rows paths_far_first.sp] a s1_p s2_p
} -result {{a s1_p s2_p 2 300.000 500.000 83.333}}

test paths-far-second {the far finger second gives max 500 and mean 300} -body {
    pick [rows paths_far_second.sp] a s1_p s2_p
} -result {{a s1_p s2_p 2 300.000 500.000 83.333}}

# Table of a resistor mesh
test paths-mesh-table {every node, driver and load of the mesh gives its hand figures} -body {
    rows paths_mesh.sp
} -result [list \
    {a s1_n s2_n 1 230.000 230.000 230.000} \
    {a s1_n s2_p 2 257.778 280.000 200.000} \
    {a s1_p s2_n 1 200.000 200.000 200.000} \
    {a s1_p s2_p 2 227.778 250.000 170.000} \
    {b s2_n s3_n 1 130.000 130.000 130.000} \
    {b s2_n s3_p 1 150.000 150.000 150.000} \
    {b s2_p s3_n 1 118.000 118.000 118.000} \
    {b s2_p s3_p 1 138.000 138.000 138.000} \
    {ring s3_n s1_n 1 150.000 150.000 150.000} \
    {ring s3_n s1_p 2 180.000 190.000 119.583} \
    {ring s3_p s1_n 1 130.000 130.000 130.000} \
    {ring s3_p s1_p 2 160.000 170.000 99.583}]

test paths-fingers-named {each mesh finger is named after its topology device} -body {
    set netlist [kerf::paths::read_netlist [case paths_mesh.sp]]
    kerf::paths::name_fingers $netlist $ring
} -result {X0 s1_p X1 s1_p X2 s1_n X3 s2_p X4 s2_p X5 s2_n X6 s3_p X7 s3_n}

test paths-shared-node {a load gate on a driver terminal gives zero} -body {
    set rows [rows paths_shared_node.sp]
    concat [pick $rows a s1_n s2_n] [pick $rows a s1_n s2_p] [pick $rows a s1_p s2_n]
} -result {{a s1_n s2_n 1 0.000 0.000 0.000} {a s1_n s2_p 2 350.000 550.000 133.333} {a s1_p s2_n 1 50.000 50.000 50.000}}

# Second simulation of the mesh
test paths-ngspice-finger {ngspice gives the mesh figure from s1_p to one s2_p gate} -setup {
    set directory [scratch paths_finger]
} -body {
    set deck [file join $directory finger.sp]
    set channel [open $deck w]
    puts $channel "* Driver s1_p to gate a__g1 of the paths_mesh case"
    puts $channel [join [net_resistors paths_mesh.sp a] \n]
    puts $channel "Vtie1 a__p1 0 0"
    puts $channel "Vtie2 a__p2 0 0"
    puts $channel "Itest 0 a__g1 1"
    puts $channel ".control\nop\nprint v(a__g1)\n.endc\n.end"
    close $channel

    puts "   running ngspice on $deck"
    set simulated [ngspice_voltage $deck a__g1]
    set netlist [kerf::paths::read_netlist [case paths_mesh.sp]]
    set resistors [lmap resistor [dict get $netlist resistors] {
        if {[kerf::paths::net [lindex $resistor 0]] ne "a"} continue
        set resistor
    }]
    set computed [lindex [kerf::paths::resistance $resistors {a__p1 a__p2} {a__g1}] 0]
    list [expr {abs($computed - $simulated) < 1e-3 * $simulated}] [format %.2f $simulated]
} -cleanup {
    file delete -force $directory
} -result {1 205.56}

test paths-ngspice-tied {ngspice gives the mesh figure from s1_n to both s2_p gates tied} -setup {
    set directory [scratch paths_tied]
} -body {
    set deck [file join $directory tied.sp]
    set channel [open $deck w]
    puts $channel "* Driver s1_n to gates a__g1 and a__g2 of the paths_mesh case"
    puts $channel [join [net_resistors paths_mesh.sp a] \n]
    puts $channel "Vtie a__n1 0 0"
    puts $channel "Vgates a__g2 a__g1 0"
    puts $channel "Itest 0 a__g1 1"
    puts $channel ".control\nop\nprint v(a__g1)\n.endc\n.end"
    close $channel

    puts "   running ngspice on $deck"
    set simulated [ngspice_voltage $deck a__g1]
    set computed [dict get [lindex [kerf::paths::table \
        [kerf::paths::read_netlist [case paths_mesh.sp]] $ring {a b ring}] 1] tied]
    list [expr {abs($computed - $simulated) < 1e-3 * $simulated}] [format %.2f $simulated]
} -cleanup {
    file delete -force $directory
} -result {1 200.00}

# Refusals of the reader
test paths-missing-file {a missing netlist is refused} -body {
    kerf::paths::read_netlist [case paths_absent.sp]
} -returnCodes error -match glob -result {netlist */paths_absent.sp: not found}

test paths-garbled-value {a resistor value that is not a number is refused} -body {
    kerf::paths::read_netlist [case paths_garbled_value.sp]
} -returnCodes error -match glob -result {netlist */paths_garbled_value.sp line 12: unparsed resistor 'R2 a__d a__n 1OO'}

test paths-short-resistor {a resistor line without its value is refused} -body {
    kerf::paths::read_netlist [case paths_short_resistor.sp]
} -returnCodes error -match glob -result {netlist *: unparsed resistor 'R2 a__d a__n'}

test paths-negative {a negative resistor is refused} -body {
    kerf::paths::read_netlist [case paths_negative.sp]
} -returnCodes error -match glob -result {netlist *: unparsed resistor 'R2 a__d a__n -100'}

test paths-include {an include card is refused} -body {
    kerf::paths::read_netlist [case paths_include.sp]
} -returnCodes error -match glob -result {netlist */paths_include.sp line 3: unexpected card .include}

test paths-nokit-model {a device of another kit is refused} -body {
    kerf::paths::read_netlist [case paths_nokit_model.sp]
} -returnCodes error -match glob -result {netlist * line 7: unparsed device 'X4 b__d a__n VSS VSS nokit__nfet_01v8 w=1 l=0.15'}

test paths-lvt-model {a kit device other than nfet_01v8 and pfet_01v8 is refused} -body {
    kerf::paths::read_netlist [case paths_lvt_model.sp]
} -returnCodes error -match glob -result {netlist * line 7: unparsed device 'X4 * sky130_fd_pr__nfet_01v8_lvt *'}

test paths-no-subckt {a netlist with no subcircuit is refused} -body {
    kerf::paths::read_netlist [case paths_no_subckt.sp]
} -returnCodes error -match glob -result {netlist *: 0 subcircuits, expected one flat cell}

test paths-two-subckt {a netlist with two subcircuits is refused} -body {
    kerf::paths::read_netlist [case paths_two_subckt.sp]
} -returnCodes error -match glob -result {netlist *: 2 subcircuits, expected one flat cell}

# Refusals of the table
test paths-stray-finger {a finger that matches no topology device is refused} -body {
    kerf::paths::table [kerf::paths::read_netlist [case paths_stray_finger.sp]] $ring {a b ring}
} -returnCodes error -result {finger X7 (nfet, gate a, channel VDD/b) matches 0 topology devices}

test paths-open {a load gate with no resistive path from the driver is refused} -body {
    kerf::paths::table [kerf::paths::read_netlist [case paths_open.sp]] $ring {a b ring}
} -returnCodes error -result {no resistive path to a__n}

test paths-no-loads {a node with no loads is refused} -body {
    kerf::paths::table [kerf::paths::read_netlist [case paths_no_loads.sp]] $ring {a b ring}
} -returnCodes error -result {node a: 2 drivers and 0 loads found}

test paths-no-drivers {a node with no drivers is refused} -body {
    kerf::paths::table [kerf::paths::read_netlist [case paths_no_drivers.sp]] $ring {a b ring}
} -returnCodes error -result {node a: 0 drivers and 2 loads found}

# Command
test paths-command-usage {paths without a netlist exits 1 with its usage} -body {
    puts "   running kerf paths"
    lassign [run_kerf paths] status output errors
    list $status [string trim $errors] $output
} -result {1 {usage: kerf paths NETLIST ?-nodes {a b ring}?} {}}

test paths-command-bad-option {paths with an unknown option exits 1 with its usage} -body {
    puts "   running kerf paths -colour red"
    lassign [run_kerf paths [case paths_core.sp] -colour red] status output errors
    list $status [string trim $errors]
} -result {1 {usage: kerf paths NETLIST ?-nodes {a b ring}?}}

test paths-command-missing-file {paths on a missing netlist exits 1 with the error on stderr} -body {
    puts "   running kerf paths on a missing netlist"
    lassign [run_kerf paths [case paths_absent.sp]] status output errors
    list $status [string match "kerf paths: netlist *paths_absent.sp: not found" [string trim $errors]] $output
} -result {1 1 {}}

test paths-command-table {paths on the stage core prints a header and one row a driver and load} -body {
    puts "   running kerf paths on paths_core.sp"
    lassign [run_kerf paths [case paths_core.sp]] status output errors
    list $status $errors [lmap line [split $output \n] {regexp -all -inline {\S+} $line}]
} -result {0 {} {{node driver load fingers mean ohm max ohm tied ohm} {a s1_n s2_n 1 200.0 200.0 200.0} {a s1_n s2_p 1 100.0 100.0 100.0} {b s2_n s3_n 1 400.0 400.0 400.0} {b s2_n s3_p 1 300.0 300.0 300.0} {b s2_p s3_n 1 400.0 400.0 400.0} {b s2_p s3_p 1 300.0 300.0 300.0} {ring s3_n s1_n 1 100.0 100.0 100.0} {ring s3_p s1_n 1 80.0 80.0 80.0}}}

test paths-command-one-node {paths on one node keeps the drivers whose gates are other ring nodes} -body {
    puts "   running kerf paths on paths_core.sp, node a only"
    lassign [run_kerf paths [case paths_core.sp] -nodes a] status output errors
    list $status $errors [lmap line [lrange [split $output \n] 1 end] {regexp -all -inline {\S+} $line}]
} -result {0 {} {{a s1_n s2_n 1 200.0 200.0 200.0} {a s1_n s2_p 1 100.0 100.0 100.0}}}

cleanupTests

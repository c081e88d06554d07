# Driver-to-gate resistance of the ring nodes
package require Tcl 8.6
package require kerf::sizes 1.0
package provide kerf::paths 1.0

namespace eval kerf::paths {
    # Resistor groups by net and touched terminal
    # A group with no terminals takes every resistor on its nets. The other
    # group takes resistors with both ends on one net outside every group.
    variable groups {
        ring           {nets {a b ring} terminals {}}
        ring_gate      {nets {a b ring} terminals g}
        ring_channel   {nets {a b ring} terminals {d s}}
        supply         {nets {VDD VSS} terminals {}}
        supply_channel {nets {VDD VSS} terminals {d s}}
        supply_bulk    {nets {VDD VSS} terminals b}
        other          {nets {} terminals {}}
    }
}

# Net of an extracted node: Magic names the pieces of net N as N__*
proc kerf::paths::net {node} {
    set index [string first __ $node]
    if {$index < 0} {
        return $node
    }
    return [string range $node 0 [expr {$index - 1}]]
}

# Read devices and resistors of a flat extracted netlist
proc kerf::paths::read_netlist {path} {
    set text [kerf::sizes::read_text $path netlist]
    set parsed [parse_netlist $text "netlist $path"]
    return [dict create devices [dict get $parsed devices] resistors [dict get $parsed resistors]]
}

# Lines of a SPICE netlist with continuations joined
# Gives each line as its first line number, its text and its last line number.
proc kerf::paths::joined_lines {text label} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$label line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            lset lines end 2 $number
        } else {
            lappend lines [list $number $line $number]
        }
    }
    return $lines
}

# Parse the text of a flat extracted netlist
# Besides devices and resistors, gives the terminals (d, g, s, b) on each
# node and, for each resistor, its name and first and last line. Errors
# begin with the label.
proc kerf::paths::parse_netlist {text label} {
    set lines [joined_lines $text $label]

    set devices [dict create]
    set terminals [dict create]
    set resistors {}
    set sites {}
    set subcircuits 0
    foreach entry $lines {
        lassign $entry number line last
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [string index $line 0]]
        switch -- $first {
            "" - "*" {continue}
            c {continue}
            . {
                set card [string tolower [lindex $words 0]]
                if {$card eq ".subckt"} {
                    incr subcircuits
                } elseif {$card ni {.ends .end}} {
                    error "$label line $number: unexpected card $card"
                }
            }
            r {
                if {[llength $words] < 4 || ![string is double -strict [lindex $words 3]] || \
                        [lindex $words 3] < 0} {
                    error "$label line $number: unparsed resistor '$line'"
                }
                lappend resistors [lrange $words 1 3]
                lappend sites [list [lindex $words 0] $number $last]
            }
            x {
                lassign $words name drain gate source bulk model
                if {![regexp {^sky130_fd_pr__([np]fet)_01v8$} $model -> kind]} {
                    error "$label line $number: unparsed device '$line'"
                }
                dict set devices $name [dict create kind $kind d $drain g $gate s $source]
                foreach terminal {d g s b} node [list $drain $gate $source $bulk] {
                    dict lappend terminals $node $terminal
                }
            }
            default {
                error "$label line $number: unparsed line '$line'"
            }
        }
    }
    if {$subcircuits != 1} {
        error "$label: $subcircuits subcircuits, expected one flat cell"
    }
    if {![dict size $devices]} {
        error "$label: no devices"
    }
    return [dict create devices $devices resistors $resistors terminals $terminals sites $sites]
}

# Indices of the resistors of one group in a parsed netlist
proc kerf::paths::group_indices {parsed group} {
    variable groups
    if {![dict exists $groups $group]} {
        error "unknown resistor group '$group', expected one of [join [dict keys $groups] {, }]"
    }
    set nets [dict get $groups $group nets]
    set touched [dict get $groups $group terminals]
    set named {}
    dict for {name spec} $groups {
        lappend named {*}[dict get $spec nets]
    }

    set terminals [dict get $parsed terminals]
    set indices {}
    set index -1
    foreach resistor [dict get $parsed resistors] {
        incr index
        lassign $resistor a b
        if {$group eq "other"} {
            set member [expr {[net $a] eq [net $b] && [net $a] ni $named}]
        } else {
            set member [expr {[net $a] in $nets && [net $b] in $nets}]
        }
        if {$member && [llength $touched]} {
            set member 0
            foreach node [list $a $b] {
                if {![dict exists $terminals $node]} continue
                foreach terminal [dict get $terminals $node] {
                    if {$terminal in $touched} {
                        set member 1
                    }
                }
            }
        }
        if {$member} {
            lappend indices $index
        }
    }
    if {![llength $indices]} {
        error "resistor group $group: no resistors in the netlist"
    }
    return $indices
}

# Names of the resistors of one group in netlist text
proc kerf::paths::group_resistors {text group} {
    set parsed [parse_netlist $text netlist]
    return [lmap index [group_indices $parsed $group] {
        lindex [dict get $parsed sites] $index 0
    }]
}

# Netlist text with the resistors of one group set to 0.001 ohm
proc kerf::paths::short_group {text group} {
    set parsed [parse_netlist $text netlist]
    return [short_resistors $text $parsed [group_indices $parsed $group]]
}

# Indices of the resistors with both ends on one net
proc kerf::paths::net_indices {parsed net} {
    set indices {}
    set index -1
    foreach resistor [dict get $parsed resistors] {
        incr index
        lassign $resistor a b
        if {[net $a] eq $net && [net $b] eq $net} {
            lappend indices $index
        }
    }
    if {![llength $indices]} {
        error "net $net: no resistors in the netlist"
    }
    return $indices
}

# Netlist text with the resistors of one net set to 0.001 ohm
proc kerf::paths::short_net {text net} {
    set parsed [parse_netlist $text netlist]
    return [short_resistors $text $parsed [net_indices $parsed $net]]
}

# Netlist text with the given resistors set to 0.001 ohm
# Only the value word is replaced, also when it sits on a continuation line,
# so every other byte of the text is kept.
proc kerf::paths::short_resistors {text parsed indices} {
    set lines [split $text \n]
    foreach index $indices {
        lassign [lindex [dict get $parsed sites] $index] -> first last

        # Find the fourth word, skipping continuation marks
        set seen 0
        for {set number $first} {$number <= $last} {incr number} {
            set line [lindex $lines $number-1]
            set probe $line
            if {$number > $first} {
                set mark [string first + $probe]
                set probe [string replace $probe $mark $mark " "]
            }
            set spans [regexp -all -inline -indices {\S+} $probe]
            if {$seen + [llength $spans] > 3} {
                lassign [lindex $spans [expr {3 - $seen}]] from to
                lset lines $number-1 [string replace $line $from $to 0.001]
                break
            }
            incr seen [llength $spans]
        }
    }
    return [join $lines \n]
}

# Name each extracted finger after its topology device
# A finger matches a device of the same kind whose gate net and pair of
# channel nets are its own.
proc kerf::paths::name_fingers {netlist topology} {
    set names [dict create]
    dict for {finger device} [dict get $netlist devices] {
        set channel [lsort [list [net [dict get $device d]] [net [dict get $device s]]]]
        set found {}
        dict for {name spec} [dict get $topology devices] {
            if {[dict get $spec kind] eq [dict get $device kind] && \
                    [dict get $spec g] eq [net [dict get $device g]] && \
                    [lsort [list [dict get $spec d] [dict get $spec s]]] eq $channel} {
                lappend found $name
            }
        }
        if {[llength $found] != 1} {
            error "finger $finger ([dict get $device kind], gate [net [dict get $device g]], channel [join $channel /]) matches [llength $found] topology devices"
        }
        dict set names $finger [lindex $found 0]
    }
    return $names
}

# Role of every net of an extracted netlist, from the topology
# A net that Magic labelled with a topology net keeps that name. Any other
# net takes its name from the fingers on it: a finger whose nets can be
# named after the topology's devices in one way only names its unlabelled
# nets, and the fingers are swept until no more are named. Gives a dict from
# each net on a finger to its role.
proc kerf::paths::name_nets {netlist topology} {
    set roles [dict create]
    dict for {name spec} [dict get $topology devices] {
        foreach terminal {d g s} {
            dict set roles [dict get $spec $terminal] 1
        }
    }

    # Collect the nets of each finger and the labels among them
    set names [dict create]
    set fingers [dict create]
    dict for {finger device} [dict get $netlist devices] {
        set nets [lmap terminal {g d s} {net [dict get $device $terminal]}]
        dict set fingers $finger [list [dict get $device kind] {*}$nets]
        foreach net $nets {
            if {[dict exists $roles $net]} {
                dict set names $net $net
            }
        }
    }
    set labels [dict keys $names]

    # Name the nets of each finger that fits in one way only
    set open [lsort -dictionary [dict keys $fingers]]
    set named 1
    while {$named && [llength $open]} {
        set named 0
        set waiting {}
        foreach finger $open {
            set options [finger_options [dict get $fingers $finger] $topology $names $labels]
            if {![llength $options]} {
                lassign [dict get $fingers $finger] kind gate drain source
                error "finger $finger ($kind, gate $gate, channel [join [lsort [list $drain $source]] /]) fits no topology device"
            }
            if {[llength $options] > 1} {
                lappend waiting $finger
                continue
            }
            dict for {net role} [lindex $options 0] {
                dict for {other taken} $names {
                    if {$taken eq $role && $other ne $net} {
                        error "nets $other and $net both take the name $role"
                    }
                }
                dict set names $net $role
            }
            set named 1
        }
        set open $waiting
    }

    # Report a net that the remaining fingers leave open
    if {[llength $open]} {
        set candidates [dict create]
        foreach finger $open {
            foreach option [finger_options [dict get $fingers $finger] $topology $names $labels] {
                dict for {net role} $option {
                    dict set candidates $net $role 1
                }
            }
        }
        set net [lindex [lsort -dictionary [dict keys $candidates]] 0]
        set choices [lsort [dict keys [dict get $candidates $net]]]
        error "net $net has [llength $choices] candidate names: [join $choices {, }]"
    }
    return $names
}

# Ways to name a finger's unnamed nets after one topology device
# Gives each distinct naming as a dict, empty when the finger's nets are all
# named already. A net already named must keep its name, and an unnamed net
# can take no label of another net.
proc kerf::paths::finger_options {finger topology names labels} {
    lassign $finger kind gate drain source
    set options {}
    dict for {name spec} [dict get $topology devices] {
        if {[dict get $spec kind] ne $kind} continue
        foreach pair [list [list [dict get $spec d] [dict get $spec s]] [list [dict get $spec s] [dict get $spec d]]] {
            set naming [dict create]
            set fits 1
            foreach net [list $gate $drain $source] role [list [dict get $spec g] {*}$pair] {
                if {[dict exists $names $net]} {
                    set fits [expr {$fits && [dict get $names $net] eq $role}]
                } elseif {$role in $labels} {
                    set fits 0
                } elseif {[dict exists $naming $net]} {
                    set fits [expr {$fits && [dict get $naming $net] eq $role}]
                } else {
                    foreach taken [dict values $naming] {
                        if {$taken eq $role} {
                            set fits 0
                        }
                    }
                    dict set naming $net $role
                }
            }
            set naming [lsort -stride 2 -index 0 $naming]
            if {$fits && $naming ni $options} {
                lappend options $naming
            }
        }
    }
    return $options
}

# Netlist text with nets renamed, pieces included (a_1_2__t3 -> b__t3)
# Comment lines are left as they are.
proc kerf::paths::rename_nets {text names} {
    set lines {}
    foreach line [split $text \n] {
        if {![string match {\**} [string trimleft $line]]} {
            foreach span [lreverse [regexp -all -inline -indices {\S+} $line]] {
                set word [string range $line {*}$span]
                set old [net $word]
                if {![dict exists $names $old] || [dict get $names $old] eq $old} continue
                set new [dict get $names $old][string range $word [string length $old] end]
                set line [string replace $line {*}$span $new]
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Effective resistance from a set of nodes, tied together, to each target
# The resistors are those with both ends on one net. A target is a node, or
# a list of nodes that are tied together for it; one that touches the source
# gives zero. Each target is solved by Gaussian elimination on the
# conductance matrix with the source grounded.
proc kerf::paths::resistance {resistors sources targets} {
    set ground __source__
    set index [dict create]
    set links {}
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {$a in $sources} {set a $ground}
        if {$b in $sources} {set b $ground}
        if {$a eq $b} continue
        if {$ohms == 0} {
            error "zero-ohm resistor between $a and $b"
        }
        lappend links [list $a $b [expr {1.0 / $ohms}]]
    }

    # Keep the piece joined to the source
    set reached [dict create $ground 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach link $links {
            lassign $link a b
            if {[dict exists $reached $a] != [dict exists $reached $b]} {
                dict set reached $a 1
                dict set reached $b 1
                set grown 1
            }
        }
    }
    foreach node [dict keys $reached] {
        if {$node ne $ground} {
            dict set index $node [dict size $index]
        }
    }
    set size [dict size $index]

    # Conductance matrix without the grounded source
    set row [lrepeat $size 0.0]
    set matrix [lrepeat $size $row]
    foreach link $links {
        lassign $link a b conductance
        if {![dict exists $reached $a]} continue
        foreach {here there} [list $a $b $b $a] {
            if {$here eq $ground} continue
            set i [dict get $index $here]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $conductance}]
            if {$there ne $ground} {
                set j [dict get $index $there]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $conductance}]
            }
        }
    }

    set result {}
    foreach target $targets {
        if {[llength $target] > 1} {
            set touches 0
            foreach node $target {
                if {$node in $sources} {set touches 1}
            }
            if {$touches} {
                lappend result 0.0
            } else {
                lappend result [lindex [resistance [tie $resistors $target __target__] \
                    $sources [list __target__]] 0]
            }
            continue
        }
        if {$target in $sources} {
            lappend result 0.0
            continue
        }
        if {![dict exists $index $target]} {
            error "no resistive path to $target"
        }
        set rhs [lrepeat $size 0.0]
        lset rhs [dict get $index $target] 1.0
        set solution [solve $matrix $rhs]
        lappend result [lindex $solution [dict get $index $target]]
    }
    return $result
}

# Rename a set of nodes to one, tying them together
proc kerf::paths::tie {resistors nodes name} {
    return [lmap resistor $resistors {
        lassign $resistor a b ohms
        if {$a in $nodes} {set a $name}
        if {$b in $nodes} {set b $name}
        list $a $b $ohms
    }]
}

# Solve a dense linear system with partial pivoting
proc kerf::paths::solve {matrix rhs} {
    set size [llength $rhs]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-15} {
            error "singular conductance matrix"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        set diagonal [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $diagonal}]
            if {$factor == 0} continue
            for {set j $k} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset rhs $i [expr {[lindex $rhs $i] - $factor * [lindex $rhs $k]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Driver-to-gate resistances of each ring node
# Gives one row per node, driver and load: the driver's fingers on the node
# are tied together, and each load finger's gate is a target (mean and max),
# then all of the load's gates tied together (tied).
proc kerf::paths::table {netlist topology nodes {ring {}}} {
    if {![llength $ring]} {
        set ring $nodes
    }
    set names [name_fingers $netlist $topology]
    set rows {}
    foreach node $nodes {
        set resistors [lmap resistor [dict get $netlist resistors] {
            lassign $resistor a b
            if {[net $a] ne $node || [net $b] ne $node} continue
            set resistor
        }]

        # Drivers switch the node from a ring gate; loads take it on their gates
        set drivers [dict create]
        set loads [dict create]
        dict for {finger device} [dict get $netlist devices] {
            set name [dict get $names $finger]
            set spec [dict get $topology devices $name]
            if {[dict get $spec g] in $ring && $node in [list [dict get $spec d] [dict get $spec s]]} {
                foreach terminal {d s} {
                    if {[net [dict get $device $terminal]] eq $node} {
                        dict lappend drivers $name [dict get $device $terminal]
                    }
                }
            }
            if {[net [dict get $device g]] eq $node} {
                dict lappend loads $name [dict get $device g]
            }
        }
        if {![dict size $drivers] || ![dict size $loads]} {
            error "node $node: [dict size $drivers] drivers and [dict size $loads] loads found"
        }

        foreach driver [lsort [dict keys $drivers]] {
            foreach load [lsort [dict keys $loads]] {
                set gates [dict get $loads $load]
                set values [resistance $resistors [dict get $drivers $driver] [list {*}$gates $gates]]
                set tied [lindex $values end]
                set values [lrange $values 0 end-1]
                set sum 0.0
                foreach value $values {
                    set sum [expr {$sum + $value}]
                }
                lappend rows [dict create node $node driver $driver load $load \
                    fingers [llength $values] mean [expr {$sum / [llength $values]}] \
                    max [tcl::mathfunc::max {*}$values] tied $tied]
            }
        }
    }
    return $rows
}

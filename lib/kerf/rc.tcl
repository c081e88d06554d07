# Corner extractions of the block's wiring
package require Tcl 8.6
package provide kerf::rc 1.0
package require kerf::run
package require kerf::corners
package require kerf::paths

namespace eval kerf::rc {
    # Magic's sky130 extraction style for each res,cap pair of a corner
    variable styles {
        typical,typical nominal
        high,high hrhc
        high,low hrlc
        low,high lrhc
        low,low lrlc
    }

    # Parts of each capacitance, placed at quantile points of its nets
    # Eight parts gave f0 at ss 0.03% above four and took 1.4 times as long.
    variable points 4

    # Most resistors on a node that the star-mesh step removes
    variable star_limit 10

    # Ports of the block, in the order of its symbol
    variable ports {VDD VSS EN VCTRL OUT}
}

# Extraction style of one corner
# A corner that names neither res nor cap runs at the nominal style; one that
# names only one of them has no style in the tech file and is an error.
proc kerf::rc::style {corner} {
    variable styles
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    if {![dict exists $styles $res,$cap]} {
        error "corner [dict get $corner name]: Magic's sky130 tech file has no extraction style for res $res and cap $cap"
    }
    return [dict get $styles $res,$cap]
}

# Style of every corner, by name, in the corners' order
proc kerf::rc::styles {corners} {
    set result {}
    dict for {name corner} $corners {
        dict set result $name [style $corner]
    }
    return $result
}

# Number with an optional SPICE scale letter
proc kerf::rc::value {word} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set word [string tolower $word]
    if {[string is double -strict $word]} {
        return [expr {double($word)}]
    }
    foreach letter {meg f p n u m k g} {
        set number [string range $word 0 end-[string length $letter]]
        if {[string match *$letter $word] && [string is double -strict $number]} {
            return [expr {$number * [dict get $scales $letter]}]
        }
    }
    error "'$word' is not a number"
}

# Net of a node and its piece: a.t8 -> {a t8}, a_567_1014# -> {a_567_1014 {}}
proc kerf::rc::node {word} {
    if {![regexp {^(.*?)#?(?:\.([nt]\d+))?$} $word -> net piece] || $net eq {}} {
        error "'$word' is not a node name"
    }
    return [list [string trimright $net #] $piece]
}

# Node name as written: a.t8 -> a__t8
proc kerf::rc::name {word} {
    lassign [node $word] net piece
    return [expr {$piece eq {} ? $net : "${net}__$piece"}]
}

# Elements of a netlist that Magic wrote
# Returns a dict: ports, devices {{nodes model parameters}}, resistors
# {{a b ohms}}, capacitors {{a b farads floating}}; a capacitor that Magic
# marks FLOATING is one of the resistive run's pieces to the substrate.
proc kerf::rc::parse {text what} {
    set result [dict create ports {} devices {} resistors {} capacitors {}]
    set subckts 0
    foreach entry [kerf::paths::joined_lines $text $what] {
        set line [lindex $entry 1]
        set floating [string match {*\$ \*\*FLOATING*} $line]
        set line [string trim [regsub {\$.*$} $line {}]]
        if {$line eq {} || [string match {\**} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                incr subckts
                dict set result ports [lrange $words 2 end]
            }
            .ends {}
            x* {
                set parameters [lsearch -all -inline -glob [lrange $words 1 end] *=*]
                set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
                if {[llength $plain] < 2} {
                    error "$what: device line '$line' has no nodes"
                }
                dict lappend result devices [list [lrange $plain 0 end-1] [lindex $plain end] $parameters]
            }
            r* - c* {
                if {[llength $words] < 4} {
                    error "$what: line '$line' has no value"
                }
                if {[catch {value [lindex $words 3]} number]} {
                    error "$what: line '$line': $number"
                }
                if {$number < 0} {
                    error "$what: line '$line' has a negative value"
                }
                if {[string match -nocase r* $line]} {
                    dict lappend result resistors [list [lindex $words 1] [lindex $words 2] $number]
                } else {
                    dict lappend result capacitors [list [lindex $words 1] [lindex $words 2] $number $floating]
                }
            }
            default {
                error "$what: line '$line' is not a device, resistor or capacitor"
            }
        }
    }
    if {$subckts != 1} {
        error "$what: $subckts subcircuits, not one"
    }
    if {![llength [dict get $result devices]]} {
        error "$what: no devices"
    }
    return $result
}

# Devices as {model w l}, sorted, to compare two extractions
proc kerf::rc::device_keys {devices} {
    set keys {}
    foreach device $devices {
        lassign $device nodes model parameters
        set key [list $model]
        foreach wanted {w l} {
            set found {}
            foreach parameter $parameters {
                lassign [split $parameter =] key_name number
                if {[string tolower $key_name] eq $wanted} {
                    set found $number
                }
            }
            lappend key $found
        }
        lappend keys $key
    }
    return [lsort $keys]
}

# One netlist from a lumped and a resistive extraction at the same style
# Magic's resistive netlist holds each net's whole capacitance on its
# pieces and the coupling between named nets again, so it counts coupling
# twice. This netlist keeps the resistive run's devices and resistors and
# takes every capacitance from the lumped run, split into equal parts at
# quantile points of both nets: the k-th part joins the piece of each net
# where the k-th point of that net's capacitance in the resistive run falls.
# Nodes that then carry no device, capacitor or port are reduced out.
# Returns {text summary}.
proc kerf::rc::merge {lumped_text resistive_text title {cell uwb_ring}} {
    variable points
    variable ports
    set lumped [parse $lumped_text "lumped extraction"]
    set resistive [parse $resistive_text "resistive extraction"]

    # Same devices in both
    set lumped_keys [device_keys [dict get $lumped devices]]
    set resistive_keys [device_keys [dict get $resistive devices]]
    if {$lumped_keys ne $resistive_keys} {
        error "the lumped extraction has [llength $lumped_keys] devices and the resistive one [llength $resistive_keys], not the same set"
    }
    foreach port $ports {
        if {$port ni [dict get $lumped ports]} {
            error "the lumped extraction has no port $port"
        }
    }

    # Nodes of each net in the resistive run, and the substrate net
    set nodes {}
    foreach device [dict get $resistive devices] {
        foreach word [lindex $device 0] {
            dict set nodes [lindex [node $word] 0] $word 1
        }
    }
    foreach resistor [dict get $resistive resistors] {
        foreach word [lrange $resistor 0 1] {
            dict set nodes [lindex [node $word] 0] $word 1
        }
    }
    set substrate {}
    set weights {}
    foreach capacitor [dict get $resistive capacitors] {
        lassign $capacitor a b farads floating
        if {!$floating} continue
        set ground [lindex [node $b] 0]
        if {$substrate eq {}} {
            set substrate $ground
        } elseif {$ground ne $substrate} {
            error "the resistive extraction's pieces go to two substrate nets, $substrate and $ground"
        }
        set net [lindex [node $a] 0]
        if {![dict exists $nodes $net $a]} {
            error "the resistive extraction has a capacitor on $a, which no device or resistor touches"
        }
        set piece [expr {[dict exists $weights $net $a] ? [dict get $weights $net $a] : 0.0}]
        dict set weights $net $a [expr {$piece + $farads}]
    }
    if {$substrate eq {}} {
        error "the resistive extraction has no capacitance on the pieces of its nets"
    }
    if {![dict exists $nodes $substrate]} {
        error "the substrate net $substrate of the resistive extraction has no node"
    }
    foreach port $ports {
        if {![dict exists $nodes $port $port]} {
            error "the resistive extraction has no node $port"
        }
    }

    # Pieces of a net with their shares, the net's own node where it has none
    set shares [dict create]
    foreach net [dict keys $nodes] {
        set list {}
        if {[dict exists $weights $net]} {
            set total 0.0
            dict for {word weight} [dict get $weights $net] {
                set total [expr {$total + $weight}]
            }
            if {$total > 0} {
                dict for {word weight} [dict get $weights $net] {
                    if {$weight > 0} {
                        lappend list $word [expr {$weight / $total}]
                    }
                }
            }
        }
        if {![llength $list]} {
            set own [expr {[dict exists $nodes $net $net] ? $net : [lindex [dict keys [dict get $nodes $net]] 0]}]
            set list [list $own 1.0]
        }
        dict set shares $net $list
    }

    # Capacitances of the lumped run on those pieces
    set placed [dict create]
    set to_substrate 0.0
    set between 0.0
    foreach capacitor [dict get $lumped capacitors] {
        lassign $capacitor a b farads
        set net_a [lindex [node $a] 0]
        set net_b [lindex [node $b] 0]
        if {$net_a eq $net_b || $farads <= 0} continue
        foreach net [list $net_a $net_b] {
            if {![dict exists $shares $net]} {
                error "net $net of the lumped extraction is not in the resistive one"
            }
        }
        if {$net_a eq $substrate} {
            lassign [list $net_b $net_a] net_a net_b
        }
        if {$net_b eq $substrate} {
            set to_substrate [expr {$to_substrate + $farads}]
        } else {
            set between [expr {$between + $farads}]
        }
        set part [expr {$farads / double($points)}]
        for {set k 0} {$k < $points} {incr k} {
            set at [expr {($k + 0.5) / $points}]
            set pair [list [quantile [dict get $shares $net_a] $at] [quantile [dict get $shares $net_b] $at]]
            dict set placed $pair [expr {[get_or_zero $placed $pair] + $part}]
        }
    }

    # Resistor network seen from the nodes that are kept
    set kept [dict create]
    foreach device [dict get $resistive devices] {
        foreach word [lindex $device 0] {
            dict set kept $word 1
        }
    }
    foreach pair [dict keys $placed] {
        foreach word $pair {
            dict set kept $word 1
        }
    }
    foreach net [dict keys $nodes] {
        if {[dict exists $nodes $net $net]} {
            dict set kept $net 1
        }
    }
    set ohms 0.0
    foreach resistor [dict get $resistive resistors] {
        set ohms [expr {$ohms + [lindex $resistor 2]}]
    }
    set network [reduce [dict get $resistive resistors] $kept]

    # Netlist
    set lines [list "* $title" ".subckt $cell $ports"]
    set count 0
    foreach device [dict get $resistive devices] {
        lassign $device device_nodes model parameters
        lappend lines "X$count [join [lmap word $device_nodes {name $word}]] $model [join $parameters]"
        incr count
    }
    set count 0
    foreach resistor $network {
        lassign $resistor a b value
        lappend lines [format "Rw%d %s %s %.6g" $count [name $a] [name $b] [expr {max($value, 1e-3)}]]
        incr count
    }
    set resistors $count
    set count 0
    foreach pair [lsort [dict keys $placed]] {
        lappend lines [format "Cw%d %s %s %.6g" $count [name [lindex $pair 0]] [name [lindex $pair 1]] [dict get $placed $pair]]
        incr count
    }
    lappend lines ".ends $cell" {}
    set summary [dict create resistors $resistors ohms $ohms capacitors $count \
        to_substrate $to_substrate between $between substrate $substrate]
    return [list [join $lines \n] $summary]
}

# Resistors as seen from the kept nodes
# A node that no device, capacitor or port touches goes by the star-mesh
# step, which is exact, where it has at most star_limit resistors and adds
# no more new resistors between kept nodes than it removes; parallel
# resistors are joined. Nodes go in rising count of resistors, in passes
# until one removes none. Returns {{a b ohms}} sorted.
proc kerf::rc::reduce {resistors kept} {
    set links [dict create]
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {$a eq $b} continue
        set siemens [expr {1.0 / max($ohms, 1e-3)}]
        dict set links $a $b [expr {[get_or_zero [get_or_empty $links $a] $b] + $siemens}]
        dict set links $b $a [expr {[get_or_zero [get_or_empty $links $b] $a] + $siemens}]
    }
    set removed 1
    while {$removed} {
        set removed 0
        set order {}
        dict for {node around} $links {
            if {![dict exists $kept $node]} {
                lappend order [list [dict size $around] $node]
            }
        }
        foreach entry [lsort -integer -index 0 [lsort -index 1 $order]] {
            set node [lindex $entry 1]
            set around [dict get $links $node]
            set others [dict keys $around]
            set degree [llength $others]
            set added 0
            for {set i 0} {$i < $degree} {incr i} {
                for {set j [expr {$i + 1}]} {$j < $degree} {incr j} {
                    set a [lindex $others $i]
                    set b [lindex $others $j]
                    if {[dict exists $kept $a] && [dict exists $kept $b] && ![dict exists $links $a $b]} {
                        incr added
                    }
                }
            }
            if {$added > $degree || $degree > $kerf::rc::star_limit} continue
            set total 0.0
            dict for {other siemens} $around {
                set total [expr {$total + $siemens}]
            }
            dict unset links $node
            foreach other $others {
                dict unset links $other $node
            }
            for {set i 0} {$i < $degree} {incr i} {
                for {set j [expr {$i + 1}]} {$j < $degree} {incr j} {
                    set a [lindex $others $i]
                    set b [lindex $others $j]
                    set siemens [expr {[dict get $around $a] * [dict get $around $b] / $total}]
                    dict set links $a $b [expr {[get_or_zero [dict get $links $a] $b] + $siemens}]
                    dict set links $b $a [expr {[get_or_zero [dict get $links $b] $a] + $siemens}]
                }
            }
            incr removed
        }
    }
    set result {}
    foreach a [lsort [dict keys $links]] {
        dict for {b siemens} [dict get $links $a] {
            if {[string compare $a $b] < 0} {
                lappend result [list $a $b [expr {1.0 / $siemens}]]
            }
        }
    }
    return $result
}

proc kerf::rc::get_or_empty {table key} {
    return [expr {[dict exists $table $key] ? [dict get $table $key] : {}}]
}

proc kerf::rc::get_or_zero {table key} {
    return [expr {[dict exists $table $key] ? [dict get $table $key] : 0.0}]
}

# Piece at a cumulative share of a net, from a list {word share ...}
proc kerf::rc::quantile {list at} {
    set sum 0.0
    foreach {word share} $list {
        set sum [expr {$sum + $share}]
        if {$at < $sum} {
            return $word
        }
    }
    return [lindex $list end-1]
}

# Summed capacitance of a netlist's capacitors, in farads
proc kerf::rc::capacitance {text what} {
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s+\S+\s+\S+\s+(\S+)} $line -> word]} continue
        if {[catch {value $word} farads]} {
            error "$what: line '$line': $farads"
        }
        incr found
        set total [expr {$total + $farads}]
    }
    if {!$found} {
        error "$what: no capacitors"
    }
    return $total
}

# Magic's lumped and resistive runs at one style, and their netlist
# Writes FOLDER/lumped, FOLDER/resistive and FOLDER/uwb_ring.spice, and
# returns the merge's summary. Only the files that it writes are removed.
proc kerf::rc::extract {gds style folder script magicrc} {
    if {[auto_execok magic] eq {}} {
        error "magic is not on PATH"
    }
    if {![file readable $gds]} {
        error "no GDS at $gds: run make layout"
    }
    set texts {}
    foreach kind {lumped resistive} {
        set run [file join $folder $kind]
        file mkdir $run
        set netlist [file join $run $kind.spice]
        set log [file join $run extract.log]
        file delete $netlist $log
        set here [pwd]
        cd $run
        set failed [catch {exec env KERF_EXTRACT_GDS=[file normalize $gds] KERF_EXTRACT_STYLE=$style \
            KERF_EXTRACT_KIND=$kind magic -dnull -noconsole -rcfile $magicrc [file normalize $script] \
            < /dev/null >& extract.log} message]
        cd $here
        if {$failed} {
            error "Magic failed in the $kind run at style $style: [last_line $log $message] (see $log)"
        }
        if {![file exists $netlist] || [file size $netlist] == 0} {
            error "Magic wrote no $kind netlist at style $style: [last_line $log {it printed nothing}] (see $log)"
        }
        dict set texts $kind [kerf::run::slurp $netlist]
    }
    set title "uwb_ring at Magic's $style extraction style, written by kerf extract from the lumped and resistive runs of [file tail $gds]; do not edit"
    lassign [merge [dict get $texts lumped] [dict get $texts resistive] $title] text summary
    kerf::run::spill [file join $folder uwb_ring.spice] $text
    return $summary
}

# Last line of a log that holds text, or a fallback
proc kerf::rc::last_line {path fallback} {
    if {[file readable $path]} {
        set lines [lsearch -all -inline -not -regexp [split [kerf::run::slurp $path] \n] {^\s*$}]
        if {[llength $lines]} {
            return [string trim [lindex $lines end]]
        }
    }
    return [string trim $fallback]
}

# A bench deck on a given header and netlist
# The bench's title line stays first and the rest follows unchanged.
proc kerf::rc::deck {bench_text header netlist} {
    set lines [split $bench_text \n]
    if {![string match {\**} [lindex $lines 0]]} {
        error "the bench does not start with a title line"
    }
    return [join [list [lindex $lines 0] ".include $header" ".include $netlist" {*}[lrange $lines 1 end]] \n]
}

# Figures that a log prints as "name = number", in order
proc kerf::rc::figures {text what} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value] || [string tolower $value] in {inf -inf nan}} {
            error "$what: figure $name is '$value', not a number"
        }
        if {[dict exists $result $name]} {
            error "$what: figure $name is printed twice"
        }
        dict set result $name $value
    }
    return $result
}

# Devices and summed capacitance of a netlist, against another's
# Returns the capacitance error in percent; a different set of devices is
# an error, since then the two are not the same layout, and so is an error
# past limit percent where a limit is given.
proc kerf::rc::compare {text reference what reference_what {limit {}}} {
    set devices [device_count $text $what]
    set reference_devices [device_count $reference $reference_what]
    if {$devices != $reference_devices} {
        error "$what has $devices devices and $reference_what $reference_devices"
    }
    set farads [capacitance $text $what]
    set reference_farads [capacitance $reference $reference_what]
    if {$reference_farads <= 0} {
        error "$reference_what holds no capacitance"
    }
    if {$limit ne {}} {
        return [agree "the capacitance of $what against $reference_what" $farads $reference_farads $limit]
    }
    return [expr {($farads - $reference_farads) / $reference_farads * 100.0}]
}

# Difference of a figure from its reference in percent, within a limit
proc kerf::rc::agree {what value reference limit} {
    if {$reference == 0} {
        error "$what: the reference is $reference"
    }
    set error [expr {($value - $reference) / double($reference) * 100.0}]
    if {abs($error) > $limit} {
        error [format "%s is %+.2f%% off its reference, past %g%%" $what $error $limit]
    }
    return $error
}

# Kit transistors of a netlist
proc kerf::rc::device_count {text what} {
    set count [llength [regexp -all -inline -line -nocase {^x\S*\s.*\ssky130_fd_pr__[np]fet_\S+} $text]]
    if {!$count} {
        error "$what has no kit transistors"
    }
    return $count
}

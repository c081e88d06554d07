# Size sweep points and figures
package require Tcl 8.6
package require csv
package require kerf::sizes 1.0
package provide kerf::sweep 1.0

namespace eval kerf::sweep {
    variable rows {f0_max tuning_ratio vpp_floor out_swing}
    variable edit_keys {w nf l}
    variable wiring_rows {f0_max_wiring f0_max_ss first_crossing_wiring first_crossing_ss}
}

# Check a name used as a folder
proc kerf::sweep::check_name {name what} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*$} $name]} {
        error "$what '$name' may hold only letters, digits and _ . + -"
    }
    return $name
}

# Scale the widths of devices by a factor
# The finger count follows the width, so the finger width stays about the
# same; a count that would put a finger under the least width is lowered.
proc kerf::sweep::scale {sizes devices factor} {
    set least $kerf::sizes::min_width
    if {![string is double -strict $factor] || $factor <= 0} {
        error "scale factor '$factor' is not a positive number"
    }
    foreach name $devices {
        if {![dict exists $sizes devices $name]} {
            error "scale: unknown device $name"
        }
        set size [dict get $sizes devices $name]
        set width [expr {round([dict get $size w] * $factor * 1000) / 1000.0}]
        set fingers [expr {max(1, round([dict get $size nf] * $factor))}]
        while {$fingers > 1 && $width / $fingers < $least - 1e-9} {
            incr fingers -1
        }
        if {$width < $least - 1e-9} {
            error "scale: device $name would be $width um wide, under the least finger width $least um"
        }
        dict set size w $width
        dict set size nf $fingers
        dict set sizes devices $name $size
    }
    return $sizes
}

# Apply the edits of one point
proc kerf::sweep::edit {sizes edits} {
    variable edit_keys
    if {[catch {dict size $edits}]} {
        error "point edits are not a Tcl dict"
    }
    dict for {name change} $edits {
        if {![dict exists $sizes devices $name]} {
            error "edit: unknown device $name"
        }
        if {[catch {dict size $change}]} {
            error "edit: device $name: '$change' is not a dict"
        }
        foreach key {w nf} {
            if {![dict exists $change $key]} {
                error "edit: device $name has no $key"
            }
        }
        dict for {key value} $change {
            if {$key ni $edit_keys} {
                error "edit: device $name has unknown key $key (known keys: [join $edit_keys {, }])"
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "edit: device $name has $key '$value', not a positive number"
            }
        }
        if {![string is integer -strict [dict get $change nf]]} {
            error "edit: device $name has nf [dict get $change nf], not a whole number"
        }
        dict set sizes devices $name [dict merge [dict get $sizes devices $name] $change]
    }
    return $sizes
}

# Read a points file
proc kerf::sweep::read_points {path} {
    set points [kerf::sizes::read_dict $path points]
    if {![dict size $points]} {
        error "points file $path: no points"
    }
    dict for {name edits} $points {
        check_name $name "points file $path: point"
        if {[catch {dict size $edits}]} {
            error "points file $path: point $name is not a Tcl dict"
        }
    }
    return $points
}

# Write a sizes file under a comment header
proc kerf::sweep::write_sizes {path sizes header} {
    foreach key {kit variant devices} {
        if {![dict exists $sizes $key]} {
            error "sizes to write have no $key"
        }
    }
    set lines {}
    foreach line [split $header \n] {
        lappend lines [string trimright "# $line"]
    }
    dict for {key value} $sizes {
        if {$key ne "devices"} {
            lappend lines [list $key $value]
        }
    }
    lappend lines "devices \{"
    set pad [tcl::mathfunc::max {*}[lmap name [dict keys [dict get $sizes devices]] {string length $name}]]
    dict for {name size} [dict get $sizes devices] {
        lappend lines "    [format %-*s $pad $name] [list [list {*}$size]]"
    }
    lappend lines "\}"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Corner names of a specification, in its order
proc kerf::sweep::spec_corners {path} {
    set text [kerf::sizes::read_text $path "limits file"]

    set corners {}
    set in_corner 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set in_corner [expr {$line eq {[[corner]]}}]
        } elseif {$in_corner && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend corners $name
            set in_corner 0
        }
    }
    if {![llength $corners]} {
        error "limits file $path: no \[\[corner\]\] with a name"
    }
    return $corners
}

# Read signoff's values.csv into row -> corner -> value
# Every row asked for (the sweep's tune rows unless named) must have exactly
# one value at every corner, from the netlist named (schematic or layout)
# when one is given.
proc kerf::sweep::read_values {path corners {netlist {}} {wanted {}}} {
    variable rows
    if {![llength $wanted]} {
        set wanted $rows
    }
    set text [kerf::sizes::read_text $path "values file"]

    set lines [split [string trimright $text \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "values file $path line 1: header '[lindex $lines 0]', not row,where,value,unit,netlist"
    }

    set figures [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "values file $path line $number: garbled '$line'"
        }
        lassign $fields row where value unit source
        if {$row eq {} || $where eq {} || ![string is double -strict $value]} {
            error "values file $path line $number: garbled '$line'"
        }
        if {$row ni $wanted} continue
        if {[dict exists $figures $row $where]} {
            error "values file $path line $number: row $row at $where is given twice"
        }
        if {$netlist ne {} && $source ne $netlist} {
            error "values file $path line $number: row $row at $where is from the $source netlist, not the $netlist"
        }
        dict set figures $row $where $value
    }

    # Order each row by corner
    set ordered [dict create]
    foreach row $wanted {
        if {![dict exists $figures $row]} {
            error "values file $path: no row $row"
        }
        foreach corner $corners {
            if {![dict exists $figures $row $corner]} {
                error "values file $path: row $row has no value at $corner"
            }
            dict set ordered $row $corner [dict get $figures $row $corner]
        }
    }
    return $ordered
}

# Read f0_max and the first crossing at ss from a wiring run's values.csv
# signoff names the netlist of these rows layout, although the bench ran on
# the project's own hrhc extraction and not on signoff's.
proc kerf::sweep::read_wiring {path} {
    variable wiring_rows
    set figures [read_values $path ss layout [dict keys $wiring_rows]]
    set summary [dict create]
    dict for {row key} $wiring_rows {
        set value [dict get $figures $row ss]
        if {!($value > 0 && $value < Inf)} {
            error "values file $path: row $row at ss is $value, not a finite positive number"
        }
        dict set summary $key $value
    }
    return $summary
}

# Least value of a row and its corner; the first corner wins a tie
proc kerf::sweep::least {figures row} {
    if {![dict exists $figures $row] || ![dict size [dict get $figures $row]]} {
        error "figures have no row $row"
    }
    set best {}
    dict for {corner value} [dict get $figures $row] {
        if {$best eq {} || $value < [lindex $best 0]} {
            set best [list $value $corner]
        }
    }
    return $best
}

# Summarise one point
proc kerf::sweep::summary {figures} {
    if {![dict exists $figures f0_max ss]} {
        error "figures have no f0_max at ss"
    }
    set summary [dict create f0_max_ss [dict get $figures f0_max ss]]
    foreach row {tuning_ratio vpp_floor out_swing} {
        dict set summary $row [least $figures $row]
    }
    return $summary
}

# Widths of some devices, for a table
proc kerf::sweep::widths {sizes devices {lengths {}}} {
    set words {}
    foreach name $devices {
        set size [dict get $sizes devices $name]
        set text "$name w [dict get $size w]"
        if {$name in $lengths} {
            append text " l [dict get $size l]"
        }
        lappend words "$text nf [dict get $size nf]"
    }
    return [join $words {, }]
}

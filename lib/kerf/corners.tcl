# Corners of the specification
package require Tcl 8.6
package provide kerf::corners 1.0

namespace eval kerf::corners {
    variable processes {tt ss ff sf fs}
    variable keys {name process vdd temp}
}

# Read every [[corner]] table of a limits file
# Only the flat key = value lines of a corner are read; any other line inside
# a corner table is an error, so a garbled file never gives a partial corner.
proc kerf::corners::read {path} {
    variable processes
    variable keys
    if {![file readable $path]} {
        error "limits file $path: not found"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend corners [check "limits file $path" $current]
            }
            set inside [expr {$text eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside || $text eq {}} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "limits file $path: line $number in a corner is not key = value"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inside} {
        lappend corners [check "limits file $path" $current]
    }

    if {![llength $corners]} {
        error "limits file $path: no corners"
    }
    set result {}
    foreach corner $corners {
        dict set result [dict get $corner name] $corner
    }
    return $result
}

# Check one corner's keys and values
proc kerf::corners::check {where corner} {
    variable processes
    variable keys
    foreach key $keys {
        if {![dict exists $corner $key]} {
            error "$where: a corner has no $key"
        }
    }
    set name [dict get $corner name]
    if {[dict get $corner process] ni $processes} {
        error "$where: corner $name has unknown process [dict get $corner process]"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$where: corner $name has $key '[dict get $corner $key]', not a number"
        }
    }
    if {[dict get $corner vdd] <= 0} {
        error "$where: corner $name has supply [dict get $corner vdd] V, not positive"
    }
    return [dict filter $corner key {*}$keys]
}

# One corner by name
proc kerf::corners::get {corners name} {
    if {![dict exists $corners $name]} {
        error "no corner $name (corners: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Lower limits of the [[spec]] rows of a limits file, by row name
proc kerf::corners::limits {path} {
    if {![file readable $path]} {
        error "limits file $path: not found"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set limits {}
    set current {}
    set inside 0
    foreach line [concat $lines {{[end]}}] {
        set text [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $text]} {
            if {$inside && [dict exists $current name] && [dict exists $current min]} {
                set value [dict get $current min]
                if {![string is double -strict $value]} {
                    error "limits file $path: row [dict get $current name] has min '$value', not a number"
                }
                dict set limits [dict get $current name] $value
            }
            set inside [expr {$text eq {[[spec]]}}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(name|min)\s*=\s*"?([^"]*)"?$} $text -> key value]} {
            dict set current $key [string trim $value]
        }
    }
    return $limits
}

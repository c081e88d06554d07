# Corners of the specification
package require Tcl 8.6
package provide kerf::corners 1.0

namespace eval kerf::corners {
    variable processes {tt ss ff sf fs}
    variable keys {name process vdd temp}

    # Resistor and capacitor corners that a corner may name; typical if absent
    variable rescap {high low typical}
}

# Tables of one kind in a limits file, each as a dict of its keys
# Only flat key = value lines are read; any other line inside a table of
# that kind is an error, so a garbled file never gives a partial table.
proc kerf::corners::tables {path kind} {
    if {![file readable $path]} {
        error "limits file $path: not found"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set tables {}
    set current {}
    set inside 0
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$text eq "\[\[$kind\]\]"}]
            set current {}
            continue
        }
        if {!$inside || $text eq {}} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "limits file $path: line $number in a $kind is not key = value"
        }
        dict set current $key [string trim [string trim $value] {"}]
    }
    return $tables
}

# Every corner of a limits file, by name
proc kerf::corners::read {path} {
    set result {}
    foreach corner [tables $path corner] {
        set corner [check "limits file $path" $corner]
        dict set result [dict get $corner name] $corner
    }
    if {![dict size $result]} {
        error "limits file $path: no corners"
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
    variable rescap
    foreach key {res cap} {
        if {[dict exists $corner $key] && [dict get $corner $key] ni $rescap} {
            error "$where: corner $name has $key '[dict get $corner $key]', not one of [join $rescap {, }]"
        }
    }
    return [dict filter $corner key {*}$keys res cap]
}

# Model lines of one corner, from the kit's combined library
# These are the lines of the library's own section for the process, with
# the resistor and capacitor corners that the limits file names in place of
# typical ones: the section "ss" alone would hold typical resistors at ss.
proc kerf::corners::model_lines {corner pdk_root pdk} {
    set base [file join $pdk_root $pdk libs.tech combined]
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    set rescap res_${res}__cap_$cap
    if {![file readable [file join $base rescap $rescap.spice]]} {
        error "corner [dict get $corner name]: the kit has no $rescap models under [file join $base rescap]"
    }
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    set parameter [dict create typical nom high high low low]
    lappend lines \
        ".include [file join $base continuous parameters_fet_$process.spice]" \
        ".include [file join $base continuous parameters_res_[dict get $parameter $res].spice]" \
        ".include [file join $base continuous parameters_cap_[dict get $parameter $cap].spice]"
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend lines ".include [file join $base continuous models_$name.spice]"
    }
    lappend lines \
        ".include [file join $base corners $process.spice]" \
        ".include [file join $base corners $process specialized_cells.spice]" \
        ".include [file join $base rescap $rescap.spice]" \
        ".include [file join $base rescap ${rescap}__lin.spice]"
    return $lines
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
    set limits {}
    foreach row [tables $path spec] {
        if {![dict exists $row name] || ![dict exists $row min]} continue
        set value [dict get $row min]
        if {![string is double -strict $value]} {
            error "limits file $path: row [dict get $row name] has min '$value', not a number"
        }
        dict set limits [dict get $row name] $value
    }
    return $limits
}

# Text of a limits file with one limit of one [[spec]] row changed
# The row must exist and already hold the key, so an edit never adds a
# limit that the specification lacks.
proc kerf::corners::edited {text row key value} {
    set lines [split $text \n]
    set inside 0
    set found 0
    set changed 0
    set index 0
    foreach line $lines {
        set bare [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $bare]} {
            set inside [expr {$bare eq {[[spec]]}}]
            set found 0
        } elseif {$inside && [regexp "^name\\s*=\\s*\"?$row\"?\$" $bare]} {
            set found 1
        } elseif {$found && [regexp "^$key\\s*=" $bare]} {
            lset lines $index "$key = $value"
            incr changed
        }
        incr index
    }
    if {$changed != 1} {
        error "limits text: row $row has [expr {$changed ? "$changed $key lines" : "no $key"}], not one to change"
    }
    return [join $lines \n]
}

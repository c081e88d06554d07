# Bench runs on a cell netlist
package require Tcl 8.6
package require kerf::sizes 1.0
package require kerf::corners 1.0
package provide kerf::bench 1.0

namespace eval kerf::bench {
    # Benches that the ranking and the datasheets run, with their figures
    variable figures {
        tune  {f0_max_ghz f0_min_ghz tuning_ratio vpp_min_v out_vpp_min_v}
        burst {t_first_ns start_spread_ps energy_pj}
        off   {supply_na}
    }

    # Figures that a bench leaves out when it finds nothing, with the value they read as
    # The burst bench prints no start figures where the ring gave no period or
    # OUT no first fall. They read as an infinite delay, so their rows are missed.
    variable unfound {
        burst {t_first_ns Inf start_spread_ps Inf}
    }
}

# Lines that set up one corner as signoff sets it up
# The corner's model lines, the seed, the temperature and the supply; a
# temperature given here takes the place of the corner's.
proc kerf::bench::corner_lines {corner pdk_root pdk {temp {}}} {
    if {$temp eq {}} {
        set temp [dict get $corner temp]
    }
    return [list {*}[kerf::corners::model_lines $corner $pdk_root $pdk] \
        ".option seed=1" ".temp $temp" ".param vdd=[dict get $corner vdd]"]
}

# Deck of one bench at one corner, composed as signoff composes it
# The corner's lines and the cell netlist come first, then the bench's own
# text from benches/.
proc kerf::bench::deck {body corner pdk_root pdk cells {temp {}}} {
    set shown [expr {$temp eq {} ? [dict get $corner temp] : $temp}]
    set lines [list "* kerf bench run at [dict get $corner name], [dict get $corner vdd] V, $shown C" \
        {*}[corner_lines $corner $pdk_root $pdk $temp] ".include $cells"]
    return "[join $lines \n]\n$body"
}

# Text of a bench deck under benches/
proc kerf::bench::body {benches bench} {
    variable figures
    if {![dict exists $figures $bench]} {
        error "no bench $bench (benches: [join [dict keys $figures] {, }])"
    }
    return [kerf::sizes::read_text [file join $benches $bench.sp] "bench $bench"]
}

# Netlist text with its subcircuit renamed, so a bench can place it as uwb_ring
proc kerf::bench::rename {text from to} {
    set pattern "^(\\.subckt\\s+)[string map {. \\.} $from](\\s)"
    set count [regsub -all -line -nocase $pattern $text "\\1$to\\2" renamed]
    if {$count != 1} {
        error "netlist has $count subcircuits named $from, not one"
    }
    return $renamed
}

# Figures of a bench run, from its NAME = VALUE lines
# Only the names given are read. A name printed twice or with a value that is
# not a number is an error; a name not printed is left out, and the caller
# decides whether that is a failure.
proc kerf::bench::parse {text names where} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            error "$where: $name printed twice"
        }
        if {![kerf::sizes::finite [string trim $value]]} {
            error "$where: $name = '[string trim $value]' is not a number"
        }
        dict set found $name [expr {double([string trim $value])}]
    }
    return $found
}

# Figures of a run that must print every name given
proc kerf::bench::require {text names where} {
    set found [parse $text $names $where]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$where: no $name in the run's output"
        }
    }
    return $found
}

# Figures of a run, with those that the bench found nothing for
# A burst run says "first crossing not found" where it leaves out its start
# figures; a figure printed beside that line is an error.
proc kerf::bench::read {bench text where} {
    variable figures
    variable unfound
    set found [parse $text [dict get $figures $bench] $where]
    if {[dict exists $unfound $bench] && [regexp -line {^first crossing not found: } $text]} {
        dict for {name value} [dict get $unfound $bench] {
            if {[dict exists $found $name]} {
                error "$where: $name printed although the first crossing was not found"
            }
            dict set found $name $value
        }
    }
    return $found
}

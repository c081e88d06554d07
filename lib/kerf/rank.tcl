# Ranking of the sized variants
package require Tcl 8.6
package require kerf::sizes 1.0
package require kerf::corners 1.0
package require kerf::run 1.0
package require kerf::size 1.0
package require kerf::bench 1.0
package provide kerf::rank 1.0

namespace eval kerf::rank {
    # Binding rows, in the order of the report
    variable rows {f0_max tuning_ratio vpp_floor out_swing}

    # Rows printed beside the order but not ordered on: bench, figure, corner, temperature
    variable checks {
        burst_energy       {bench burst figure energy_pj corner tt temp {}}
        first_crossing     {bench burst figure t_first_ns corner tt temp {}}
        start_repeat       {bench burst figure start_spread_ps corner tt temp {}}
        off_current_ff_hot {bench off figure supply_na corner ff temp 85}
    }

    # Resolution of the order: margins to 0.1%, energies to 0.01 pJ, as printed
    variable margin_step 0.001
    variable energy_step 0.01
}

# Worst corner, figure and margin of each binding row
# figures holds each corner's low and high tuning ends; targets holds each
# row's target by corner. The margin is the figure over its target, less 1,
# and the worst corner is the one with the least margin.
proc kerf::rank::judge {figures targets} {
    variable rows
    set judged {}
    foreach row $rows {
        if {![dict exists $targets $row]} {
            error "no targets for row $row"
        }
        set worst {}
        dict for {corner target} [dict get $targets $row] {
            set value [kerf::size::row_figure $figures $row $corner]
            set margin [expr {$value / $target - 1.0}]
            if {$worst eq {} || $margin < [dict get $worst margin]} {
                set worst [dict create corner $corner figure $value target $target margin $margin]
            }
        }
        dict set judged $row $worst
    }
    return $judged
}

# Least margin over the binding rows, with its row
# Of two rows with the same margin, the first in the row order is named.
proc kerf::rank::least {judged} {
    set least {}
    dict for {row entry} $judged {
        if {$least eq {} || [dict get $entry margin] < [dict get $least margin]} {
            set least [dict create row $row margin [dict get $entry margin] corner [dict get $entry corner]]
        }
    }
    if {$least eq {}} {
        error "no binding rows judged"
    }
    return $least
}

# Whether every binding row is met
proc kerf::rank::meets {judged} {
    dict for {row entry} $judged {
        if {[dict get $entry margin] < 0.0} {
            return 0
        }
    }
    return 1
}

# A value on the order's grid
proc kerf::rank::step {value size} {
    return [expr {round($value / $size)}]
}

# Order of two entries: -1 when a ranks above b
# Variants that meet every binding row come first; then the greater least
# margin, then the lower burst energy at tt, each on the grid it is printed
# to; then the name, so a full tie still gives one order.
proc kerf::rank::compare {a b} {
    variable margin_step
    variable energy_step
    set meets_a [dict get $a meets]
    set meets_b [dict get $b meets]
    if {$meets_a != $meets_b} {
        return [expr {$meets_a ? -1 : 1}]
    }
    set margin_a [step [dict get $a least margin] $margin_step]
    set margin_b [step [dict get $b least margin] $margin_step]
    if {$margin_a != $margin_b} {
        return [expr {$margin_a > $margin_b ? -1 : 1}]
    }
    set energy_a [step [dict get $a energy] $energy_step]
    set energy_b [step [dict get $b energy] $energy_step]
    if {$energy_a != $energy_b} {
        return [expr {$energy_a < $energy_b ? -1 : 1}]
    }
    return [string compare [dict get $a variant] [dict get $b variant]]
}

# Entries in ranked order
# Each entry is a dict with variant, judged, meets, least and energy.
proc kerf::rank::order {entries} {
    return [lsort -command kerf::rank::compare $entries]
}

# One entry from a variant's judged rows and its burst energy at tt
proc kerf::rank::entry {variant judged energy} {
    if {![kerf::sizes::finite $energy]} {
        error "variant $variant: burst energy '$energy' is not a number"
    }
    return [dict create variant $variant judged $judged meets [meets $judged] \
        least [least $judged] energy $energy]
}

# Why an entry stands where it does, against the one above it
proc kerf::rank::reason {entries index} {
    variable margin_step
    variable energy_step
    set entry [lindex $entries $index]
    set misses [misses $entry]
    set least [dict get $entry least]
    set least_text [format "least margin %s (%s at %s)" [percent [dict get $least margin]] \
        [dict get $least row] [dict get $least corner]]
    if {$index == 0} {
        if {[dict get $entry meets]} {
            return "meets every binding row at every corner; $least_text, the greatest of the variants that meet them all"
        }
        return "no variant meets every binding row; it misses $misses, and its $least_text is the greatest"
    }
    set above [lindex $entries [expr {$index - 1}]]
    set name [dict get $above variant]
    if {[dict get $above meets] && ![dict get $entry meets]} {
        return "misses $misses, so it ranks below every variant that meets them all; $least_text"
    }
    set head [expr {[dict get $entry meets] ? "meets every binding row" : "misses $misses"}]
    set margin [step [dict get $least margin] $margin_step]
    set margin_above [step [dict get $above least margin] $margin_step]
    if {$margin != $margin_above} {
        return "$head; its $least_text is less than the [percent [dict get $above least margin]] of $name"
    }
    set energy [step [dict get $entry energy] $energy_step]
    set energy_above [step [dict get $above energy] $energy_step]
    if {$energy != $energy_above} {
        return [format "%s; its least margin ties with %s, and its burst energy at tt, %.2f pJ, is higher than %.2f pJ" \
            $head $name [dict get $entry energy] [dict get $above energy]]
    }
    return "$head; it ties with $name on least margin and burst energy at tt, and the name orders the tie"
}

# Rows that an entry misses, with their margins and corners
proc kerf::rank::misses {entry} {
    set parts {}
    dict for {row judged} [dict get $entry judged] {
        if {[dict get $judged margin] < 0.0} {
            lappend parts "$row ([percent [dict get $judged margin]] at [dict get $judged corner])"
        }
    }
    return [join $parts {, }]
}

# A margin as a signed percentage to 0.1%
proc kerf::rank::percent {margin} {
    return [format %+.1f%% [expr {$margin * 100.0}]]
}

# Limits of the rows printed beside the order, from the limits file
proc kerf::rank::check_limits {limits_path} {
    variable checks
    set rows [kerf::corners::tables $limits_path spec]
    set result {}
    dict for {name check} $checks {
        set found {}
        foreach row $rows {
            if {[dict exists $row name] && [dict get $row name] eq $name} {
                set found $row
            }
        }
        if {$found eq {} || ![dict exists $found max]} {
            error "limits file $limits_path: no upper limit for row $name"
        }
        if {![kerf::sizes::finite [dict get $found max]]} {
            error "limits file $limits_path: row $name has max '[dict get $found max]', not a number"
        }
        set unit [expr {[dict exists $found unit] ? [dict get $found unit] : {}}]
        dict set result $name [dict create max [dict get $found max] unit $unit]
    }
    return $result
}

# Name of a check's run: its bench, corner and any temperature
proc kerf::rank::label {check} {
    set label [dict get $check bench]_[dict get $check corner]
    if {[dict get $check temp] ne {}} {
        append label _[dict get $check temp]c
    }
    return $label
}

# Bench runs of the rows printed beside the order, each once
proc kerf::rank::check_runs {} {
    variable checks
    set runs {}
    dict for {name check} $checks {
        dict set runs [label $check] [dict create bench [dict get $check bench] \
            corner [dict get $check corner] temp [dict get $check temp]]
    }
    return $runs
}

# Run folders and decks of one variant, as tasks for kerf::run::logs
# Each corner runs the binding points of kerf size at both tuning ends;
# the checks run the burst and off benches on the same sizes.
proc kerf::rank::prepare {variant topology sizes corners benches folder pdk_root pdk} {
    set tasks {}
    dict for {name corner} $corners {
        set run [file join $folder $variant $name]
        file mkdir $run
        kerf::run::spill [file join $run ring.spice] [kerf::size::subckt ring $topology $sizes]
        kerf::run::spill [file join $run points.sp] [kerf::size::deck $corner {low high} $pdk_root $pdk]
        lappend tasks [list $variant/$name $run [file join $run points.sp]]
    }
    set cells [kerf::size::subckt uwb_ring $topology $sizes]
    dict for {label run_spec} [check_runs] {
        set run [file join $folder $variant $label]
        file mkdir $run
        set corner [kerf::corners::get $corners [dict get $run_spec corner]]
        kerf::run::spill [file join $run cells.spice] $cells
        kerf::run::spill [file join $run run.sp] [kerf::bench::deck \
            [kerf::bench::body $benches [dict get $run_spec bench]] $corner $pdk_root $pdk cells.spice \
            [dict get $run_spec temp]]
        lappend tasks [list $variant/$label $run [file join $run run.sp]]
    }
    return $tasks
}

# Figures of one variant from its run logs: the points by corner, and the checks
proc kerf::rank::read_runs {variant corners logs} {
    variable checks
    set figures {}
    foreach name [dict keys $corners] {
        if {[catch {kerf::size::parse_points [dict get $logs $variant/$name] {low high}} points]} {
            error "$variant/$name: $points"
        }
        dict set figures $name $points
    }
    set values {}
    dict for {name check} $checks {
        set label [label $check]
        set found [kerf::bench::read [dict get $check bench] [dict get $logs $variant/$label] $variant/$label]
        if {![dict exists $found [dict get $check figure]]} {
            error "$variant/$label: no [dict get $check figure] in the run's output"
        }
        dict set values $name [dict get $found [dict get $check figure]]
    }
    return [list $figures $values]
}

# Feedback elements of a sized variant with their switch PMOS widths
proc kerf::rank::switches {topology sizes} {
    if {![dict exists $topology feedback]} {
        return {}
    }
    set parts {}
    dict for {node path} [dict get $topology feedback] {
        set element [lindex $path 0]
        set text "$element [dict get $sizes devices $element w] um"
        if {[dict get $topology devices $element kind] eq "res"} {
            set text "$element [dict get $sizes devices $element w] by [dict get $sizes devices $element l] um"
        }
        foreach switch [lrange $path 1 end] {
            if {[dict get $topology devices $switch kind] eq "pfet"} {
                append text " with switch $switch [dict get $sizes devices $switch w] um"
            }
        }
        lappend parts "$text (at $node)"
    }
    return [join $parts {; }]
}

# Text of a feedback window from a sizing record
proc kerf::rank::window_text {record} {
    if {![dict exists $record window]} {
        return "none measured"
    }
    set window [dict get $record window]
    if {[dict exists $window empty] && [dict get $window empty] eq "yes"} {
        return "empty at scale [dict get $window scale] um: the tuning ratio needs a fraction of [dict get $window lower]\
            and f0_max one of [dict get $window upper] (measured at [join [dict get $window measured] {, }])"
    }
    return "fraction [dict get $window lower] to [dict get $window upper] at scale [dict get $window scale] um\
        (measured at [join [dict get $window measured] {, }])"
}

# A figure in the unit its row prints
proc kerf::rank::shown {row value} {
    switch $row {
        f0_max {return [format "%.3f GHz" [expr {$value / 1e9}]]}
        tuning_ratio {return [format %.4f $value]}
        vpp_floor - out_swing {return [format "%.3f V" $value]}
    }
    error "unknown row $row"
}

# Text of the ranking report
# ordered holds the entries in ranked order, each with the keys of entry and
# record, switches, tunable and checks; limits holds the limits of the checks.
proc kerf::rank::report {ordered corner_names limits {loss designs/extraction_loss.tcl}} {
    variable rows
    variable checks
    set lines [list "# Ranking of the uwb_ring variants" "" \
        "Generated by `kerf rank` (lib/kerf/rank.tcl), which `make rank` runs; do not edit." \
        "The run simulated each variant's committed sizes file, designs/VARIANT.sizes, at schematic level" \
        "at every corner of the limits file ([join $corner_names {, }]), at both ends of the tuning range (VCTRL 0 V and the supply)," \
        "with the binding-point decks of `kerf size`; it ran the burst bench at tt and the off bench at ff 85 C on the same sizes." "" \
        "You read each binding row against its target on the schematic: the specification's limit, raised by the" \
        "committed extraction loss of that corner ($loss) and by the design margin of `kerf size`." \
        "A margin is the figure over its target, less 1. The order puts the variants that meet every binding row at" \
        "every corner first, then the greater least margin, then the lower burst energy at tt. A schematic figure" \
        "is not a sign-off: the winner's extracted figures are in its datasheet." "" \
        "## Order" "" \
        "| place | variant | binding rows | least margin | burst energy at tt | sizing transients | feedback window |" \
        "|---|---|---|---|---|---|---|"]
    set place 0
    foreach entry $ordered {
        incr place
        set least [dict get $entry least]
        set window [expr {[dict get $entry tunable] ? [window_text [dict get $entry record]] : "not tunable"}]
        lappend lines [format "| %d | %s | %s | %s (%s at %s) | %.2f pJ | %d | %s |" $place [dict get $entry variant] \
            [expr {[dict get $entry meets] ? "all met" : "missed: [join [dict keys [dict filter [dict get $entry judged] script {row judged} {expr {[dict get $judged margin] < 0}}]] {, }]"}] \
            [percent [dict get $least margin]] [dict get $least row] [dict get $least corner] \
            [dict get $entry energy] [dict get $entry record transients] $window]
    }
    lappend lines "" "The winner, written to designs/winner: [dict get [lindex $ordered 0] variant]." "" \
        "## Why each variant ranks where it does" ""
    set place 0
    foreach entry $ordered {
        lappend lines "[incr place]. **[dict get $entry variant]** [reason $ordered [expr {$place - 1}]]."
    }
    lappend lines "" "## Figures by variant"
    foreach entry $ordered {
        set record [dict get $entry record]
        lappend lines "" "### [dict get $entry variant]" "" \
            [format "Sized at scale %s um and feedback fraction %s in %d transients." \
                [dict get $record scale] [dict get $record fraction] [dict get $record transients]]
        if {[dict get $entry switches] ne {}} {
            lappend lines "Feedback: [dict get $entry switches]."
        }
        if {[dict get $entry tunable]} {
            lappend lines "Feedback window of the sizing: [window_text $record]; the lower edge is where the tuning ratio at sf meets its target, the upper edge where f0_max at ss does, with the switch PMOS as wide as the feedback PMOS."
        }
        lappend lines "" "| binding row | worst corner | figure | target | margin |" "|---|---|---|---|---|"
        foreach row $rows {
            set judged [dict get $entry judged $row]
            lappend lines [format "| %s | %s | %s | %s | %s |" $row [dict get $judged corner] \
                [shown $row [dict get $judged figure]] [shown $row [dict get $judged target]] [percent [dict get $judged margin]]]
        }
        lappend lines "" "| row beside the order | corner | figure | limit | met |" "|---|---|---|---|---|"
        dict for {name check} $checks {
            set value [dict get $entry checks $name]
            set limit [dict get $limits $name]
            set where [dict get $check corner]
            if {[dict get $check temp] ne {}} {
                append where " [dict get $check temp] C"
            }
            set shown [expr {$value == Inf ? "not found" : [format "%.4g %s" $value [dict get $limit unit]]}]
            lappend lines [format "| %s | %s | %s | at most %s %s | %s |" $name $where $shown \
                [dict get $limit max] [dict get $limit unit] [expr {$value <= [dict get $limit max] ? "yes" : "no"}]]
        }
    }
    return [join $lines \n]\n
}

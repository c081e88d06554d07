# Check of a sized point at every corner
package require Tcl 8.6
package require kerf::sizes 1.0
package require kerf::corners 1.0
package require kerf::run 1.0
package require kerf::bench 1.0
package require kerf::size 1.0
package require kerf::datasheet 1.0
package provide kerf::check 1.0

namespace eval kerf::check {
    # Benches whose rows the check runs beside the binding points
    variable benches {burst off}

    # Benches whose limits the extraction loss scales
    # The off current does not depend on the wiring, so the off rows keep
    # their limits.
    variable scaled {burst}
}

# Rows of the limits file that the burst and off benches measure
# Each row is judged at its own corners and temperature, as the datasheet
# runs it.
proc kerf::check::rows {limits_path} {
    variable benches
    lassign [kerf::datasheet::rows $limits_path] rows skipped
    set kept {}
    dict for {name row} $rows {
        if {[dict get $row bench] in $benches} {
            dict set kept $name $row
        }
    }
    return $kept
}

# Rows with the limit of each corner scaled by the extraction loss
# A row of a scaled bench is judged on the schematic against its limit times
# schematic over extracted of its figure at that corner, with no margin.
# The limits go under the row's key limits, by corner.
proc kerf::check::scale {rows loss} {
    variable scaled
    dict for {name row} $rows {
        set bench [dict get $row bench]
        if {$bench ni $scaled} continue
        set figure [dict get $row figure]
        set limits {}
        foreach corner [dict get $row corners] {
            if {![dict exists $loss corners $corner $bench $figure]} {
                error "row $name: the extraction loss has no $bench $figure at corner $corner"
            }
            set pair [dict get $loss corners $corner $bench $figure]
            dict set limits $corner [expr {double([dict get $row limit]) * [dict get $pair schematic] / [dict get $pair extracted]}]
        }
        dict set rows $name limits $limits
    }
    return $rows
}

# Corner and end pairs of every corner that figures lacks
proc kerf::check::missing {corners figures} {
    set missing {}
    foreach name [dict keys $corners] {
        foreach end {low high} {
            if {![dict exists $figures $name $end]} {
                dict lappend missing $name $end
            }
        }
    }
    return $missing
}

# Decks of one check, as tasks for kerf::run::logs
# The binding-point deck runs each corner's missing ends; each bench run of
# the rows runs once, on the same sizes, as signoff composes it.
proc kerf::check::tasks {topology sizes corners rows missing bench_folder folder pdk_root pdk} {
    set tasks {}
    dict for {name ends} $missing {
        set run [file join $folder $name]
        file mkdir $run
        kerf::run::spill [file join $run ring.spice] [kerf::size::subckt ring $topology $sizes]
        kerf::run::spill [file join $run points.sp] [kerf::size::deck [kerf::corners::get $corners $name] $ends $pdk_root $pdk]
        lappend tasks [list "points $name" $run [file join $run points.sp]]
    }
    set cells [kerf::size::subckt uwb_ring $topology $sizes]
    dict for {key run} [kerf::datasheet::runs $rows {}] {
        set directory [file join $folder [kerf::datasheet::folder_name $key]]
        file mkdir $directory
        kerf::run::spill [file join $directory cells.spice] $cells
        kerf::run::spill [file join $directory run.sp] [kerf::bench::deck \
            [kerf::bench::body $bench_folder [dict get $run bench]] \
            [kerf::corners::get $corners [dict get $run corner]] $pdk_root $pdk cells.spice [dict get $run temp]]
        lappend tasks [list $key $directory [file join $directory run.sp]]
    }
    return $tasks
}

# Figures and rows of one check from its logs
# The result holds the points' figures by corner and end, and each row as a
# list of {corner slack figure limit unit}, the slack being the margin to the
# limit. A row is judged against the limit of its corner under limits, which
# scale sets, or else against its own limit.
proc kerf::check::judge {rows missing logs} {
    set figures {}
    dict for {name ends} $missing {
        dict set figures $name [kerf::size::parse_points [dict get $logs "points $name"] $ends]
    }
    set results {}
    dict for {key run} [kerf::datasheet::runs $rows {}] {
        dict set results $key [kerf::bench::read [dict get $run bench] [dict get $logs $key] $key]
    }
    set judged {}
    dict for {name judgement} [kerf::datasheet::judge $rows $results] {
        set row [dict get $rows $name]
        dict set judged $name [lmap entry [dict get $judgement entries] {
            set where [dict get $entry corner]
            if {[dict get $row temp] ne {}} {
                append where " [dict get $row temp] C"
            }
            list $where [dict get $entry margin] [dict get $entry value] [dict get $entry limit] [dict get $row unit]
        }]
    }
    return [list $figures $judged]
}

# Run one check of a sized design and give its result for the refinement
proc kerf::check::run {topology sizes corners rows figures bench_folder folder pdk_root pdk jobs} {
    set missing [missing $corners $figures]
    file mkdir $folder
    kerf::run::spill [file join $folder sizes.tcl] [kerf::size::sizes_text $sizes {}]
    set tasks [tasks $topology $sizes $corners $rows $missing $bench_folder $folder $pdk_root $pdk]
    set logs [kerf::run::logs $tasks $jobs]
    lassign [judge $rows $missing $logs] found judged
    set transients 0
    dict for {name ends} $missing {
        incr transients [llength $ends]
    }
    return [dict create figures $found rows $judged transients $transients \
        runs [expr {[llength $tasks] - [dict size $missing]}]]
}

# Buffer taper against the ring's speed and OUT's swing
# Run outside CI, from the project's root, after make characterise:
#     tclsh perf/buffer_taper.tcl ?-shares "0.2 0.25 ..."? ?-budgets "0.25 ..."? ?-scale S? ?-fraction F? ?-variant NAME? ?-jobs 4?
# For each input share of the tapered buffer (buffer_input of the topology)
# and each edge budget (taper_budget, the share of the fast-end period for a
# buffer edge), the variant's equation sizes at one scale and fraction
# (those of designs/uwb_ring.sizes unless given) run the tune and burst
# benches on the schematic at every corner. Work goes to build/buffer_taper.
set script_name perf/buffer_taper.tcl
set usage "usage: tclsh perf/buffer_taper.tcl ?-shares \"S ...\"? ?-budgets \"B ...\"? ?-scale S? ?-fraction F? ?-variant NAME? ?-jobs N?"
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root perf common.tcl]
package require kerf::size
package require kerf::bench
package require kerf::corners
package require kerf::characterise

# Read the arguments
set shares {0.15 0.2 0.25 0.3 0.4}
set budgets [list $kerf::size::taper_budget]
set variant inverter_pmos
set jobs 4
set scale {}
set fraction {}
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    switch -- $key {
        -shares - -budgets {
            if {[catch {llength $value} count] || !$count} usage
            foreach share $value {
                if {![string is double -strict $share] || $share <= 0} usage
            }
            set [string range $key 1 end] $value
        }
        -scale - -fraction {
            if {![string is double -strict $value] || $value <= 0} usage
            set [string range $key 1 end] $value
        }
        -variant {
            if {![file readable [file join $root variants $value.tcl]]} {
                fail "no variant $value"
            }
            set variant $value
        }
        -jobs {
            if {![string is integer -strict $value] || $value < 1} usage
            set jobs $value
        }
        default usage
    }
}
set topology [kerf::sizes::topology [file join $root variants $variant.tcl]]
if {![kerf::size::tapered $topology]} {
    fail "$variant sets no buffer_input, so its buffer does not taper"
}
if {$scale eq {} || $fraction eq {}} {
    set path [file join $root designs uwb_ring.sizes]
    set record [kerf::sizes::record $path [kerf::sizes::read_dict $path sizes]]
    if {$scale eq {}} {
        set scale [dict get $record scale]
    }
    if {$fraction eq {}} {
        set fraction [dict get $record fraction]
    }
}
set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] && $env(PDK) ne {} ? $env(PDK) : "sky130A"}]
set corners [kerf::corners::read [file join $root signoff uwb_ring.limits.toml]]
set chars [kerf::characterise::figures $corners [dict keys $corners] [file join $root build char]]
set out [file join $root build buffer_taper]
file mkdir $out
set start [clock seconds]
say "$variant at scale $scale um, fraction $fraction, input shares [join $shares {, }], edge budgets [join $budgets {, }]"

# Write each point's sizes and bench decks
set points {}
foreach budget $budgets {
    foreach share $shares {
        lappend points [list $share $budget]
    }
}
set tasks {}
set sized {}
foreach point $points {
    lassign $point share budget
    dict set topology buffer_input $share
    set kerf::size::taper_budget $budget
    set widths [lindex [kerf::size::predict $topology $chars $scale $fraction] 0]
    set sizes [kerf::size::assemble $topology $variant $widths]
    dict set sized $point $sizes
    set folder [file join $out share_${share}_budget_$budget]
    file mkdir $folder
    spill [file join $folder sizes.tcl] [kerf::size::sizes_text $sizes [list "# $variant, input share $share, edge budget $budget"]]
    set cells [kerf::size::subckt uwb_ring $topology $sizes]
    set runs {}
    foreach corner [dict keys $corners] {
        lappend runs [list tune $corner] [list burst $corner]
    }
    foreach run $runs {
        lassign $run bench corner
        lappend tasks [bench_task "$point $bench $corner" [file join $folder ${bench}_$corner] $bench $corner $corners $cells]
    }
}
say "running [llength $tasks] bench runs, $jobs at a time"
set logs [kerf::run::logs $tasks $jobs]

# Least figure over the corners, with its corner
proc least {figures name} {
    set worst {}
    dict for {corner found} $figures {
        if {![dict exists $found $name]} {
            return [list 0.0 $corner]
        }
        set value [dict get $found $name]
        if {$worst eq {} || $value < [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    return $worst
}

# Tabulate each point
set lines [list "| input share | edge budget | buffer stage 1, P / N (um) | later stages, N (um) | f0_max at ss (GHz) | least tuning ratio | least OUT swing (V) | burst energy at tt (pJ) | latest first crossing (ns) | largest start spread (ps) |" \
    "|---|---|---|---|---|---|---|---|---|---|"]
foreach point $points {
    lassign $point share budget
    set sizes [dict get $sized $point]
    set figures {}
    foreach corner [dict keys $corners] {
        set found [kerf::bench::parse [dict get $logs "$point tune $corner"] \
            {f0_max_ghz tuning_ratio vpp_min_v out_vpp_min_v} "$point tune $corner"]
        if {![dict exists $found out_vpp_min_v]} {
            fail "$point tune $corner: no out_vpp_min_v in the run's output"
        }
        dict set figures $corner $found
    }
    set f0 [expr {[dict exists $figures ss f0_max_ghz] ? [format %.3f [dict get $figures ss f0_max_ghz]] : "stopped"}]
    lassign [least $figures tuning_ratio] ratio ratio_corner
    lassign [least $figures out_vpp_min_v] swing swing_corner
    set bursts {}
    foreach corner [dict keys $corners] {
        dict set bursts $corner [kerf::bench::read burst [dict get $logs "$point burst $corner"] "$point burst $corner"]
    }
    set energy [expr {[dict exists $bursts tt energy_pj] ? [format %.2f [dict get $bursts tt energy_pj]] : "not printed"}]

    # A burst run without a start figure counts as the worst
    set first {}
    set spread {}
    dict for {corner found} $bursts {
        foreach {name kept} {t_first_ns first start_spread_ps spread} {
            set value [expr {[dict exists $found $name] ? [dict get $found $name] : Inf}]
            if {[set $kept] eq {} || $value > [lindex [set $kept] 0]} {
                set $kept [list $value $corner]
            }
        }
    }
    set devices [dict get $sizes devices]
    set stage_one "[dict get $devices buf1_p w] / [dict get $devices buf1_n w]"
    set rest [join [lmap name [lrange [lsort [lmap key [dict keys $devices] {
        if {![string match buf*_n $key]} continue
        set key
    }]] 1 end] {dict get $devices $name w}] ", "]
    lappend lines [format "| %s | %s | %s | %s | %s | %.3f (%s) | %.3f (%s) | %s | %.3f (%s) | %.1f (%s) |" $share $budget $stage_one $rest $f0 \
        $ratio $ratio_corner $swing $swing_corner $energy {*}$first {*}$spread]
}
set table [join $lines \n]
spill [file join $out table.md] $table\n
puts $table
say "wrote [relative [file join $out table.md]] in [elapsed $start]"

# kerf size on edited specifications
# Run outside CI, from the project's root, after make characterise:
#     tclsh perf/specs.tcl ?-jobs 4? ?-cases "NAME ..."?
# Each case edits the f0_max or tuning-ratio limit of the committed limits
# file. kerf size sizes inverter_pmos and inverter_resistor against it, with
# the loss that make size reads, and this script then runs the tune bench at
# every corner and the burst bench at tt on each written design and judges
# it against the same schematic targets. Work goes to build/specs.
set script_name perf/specs.tcl
set usage "usage: tclsh perf/specs.tcl ?-jobs N? ?-cases \"NAME ...\"?"
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root perf common.tcl]
package require kerf::size
package require kerf::bench
package require kerf::corners

# Cases: name, then row and lower limit pairs
set cases {
    committed   {}
    f0_2.2      {f0_max 2.2}
    f0_2.6      {f0_max 2.6}
    f0_3.4      {f0_max 3.4}
    f0_3.8      {f0_max 3.8}
    ratio_1.25  {tuning_ratio 1.25}
    ratio_1.35  {tuning_ratio 1.35}
    f0_3.3_ratio_1.2 {f0_max 3.3 tuning_ratio 1.2}
}
set variants {inverter_pmos inverter_resistor}
set loss [file join $root designs extraction_loss.tcl]

set jobs 4
set names [dict keys $cases]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    switch -- $key {
        -jobs {
            if {![string is integer -strict $value] || $value < 1} usage
            set jobs $value
        }
        -cases {
            foreach name $value {
                if {![dict exists $cases $name]} {
                    fail "no case $name (cases: [join [dict keys $cases] {, }])"
                }
            }
            set names $value
        }
        default usage
    }
}
set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] && $env(PDK) ne {} ? $env(PDK) : "sky130A"}]
set out [file join $root build specs]
file mkdir $out
set committed [slurp [file join $root signoff uwb_ring.limits.toml]]
set start [clock seconds]

# Size each variant on each case
set results {}
foreach name $names {
    set folder [file join $out $name]
    file mkdir $folder
    set text $committed
    foreach {row value} [dict get $cases $name] {
        set text [kerf::corners::edited $text $row min $value]
    }
    set limits [file join $folder limits.toml]
    spill $limits $text
    foreach variant $variants {
        say "sizing $variant on $name"
        set sizes [file join $folder $variant.sizes]
        set log [file join $folder $variant.log]
        set status 0
        if {[catch {exec [info nameofexecutable] [file join $root bin kerf] size $variant --limits $limits \
                --loss $loss --out $sizes --work [file join $folder ${variant}_work] --jobs $jobs > $log 2>@1}]} {
            set status 1
        }
        set output [slurp $log]
        if {![regexp -line {^kerf size: (\d+) transients, (\d+) bench runs$} $output -> transients runs]} {
            fail "$log: kerf size printed no transient count; it ended with: [lindex [split [string trim $output] \n] end]"
        }
        set summary [lindex [split [string trim $output] \n] end]
        set reach [llength [regexp -all -inline -line {^kerf size: out of reach: .*$} $output]]
        dict set results $name $variant [dict create status $status transients $transients runs $runs \
            summary $summary reach $reach sizes $sizes limits $limits]
        say "  exit $status, $transients transients: $summary"
    }
}

# Run the tune bench at every corner and the burst bench at tt on each design
set tasks {}
dict for {name by_variant} $results {
    dict for {variant result} $by_variant {
        set topology [kerf::sizes::topology [file join $root variants $variant.tcl]]
        set sizes [kerf::sizes::read [dict get $result sizes] $topology]
        set corners [kerf::corners::read [dict get $result limits]]
        set cells [kerf::size::subckt uwb_ring $topology $sizes]
        set runs [list {*}[lmap corner [dict keys $corners] {list tune $corner}] {burst tt}]
        foreach run $runs {
            lassign $run bench corner
            lappend tasks [bench_task "$name $variant $bench $corner" \
                [file join $out $name ${variant}_bench ${bench}_$corner] $bench $corner $corners $cells]
        }
    }
}
say "running [llength $tasks] bench runs, $jobs at a time"
set logs [kerf::run::logs $tasks $jobs]

# Judge each design against its schematic targets at every corner
set lines [list "| specification | variant | kerf size | transients | bench runs | scale, fraction | tune bench at every corner | burst energy at tt |" \
    "|---|---|---|---|---|---|---|---|"]
dict for {name by_variant} $results {
    dict for {variant result} $by_variant {
        set topology [kerf::sizes::topology [file join $root variants $variant.tcl]]
        set specification [kerf::size::specification $topology [dict get $result limits] $loss]
        set corners [dict get $specification corners]
        set every [kerf::size::targets [dict get $specification limits] [dict get $specification loss] \
            [dict get $specification rows] [dict keys $corners]]
        set figures {}
        foreach corner [dict keys $corners] {
            # A ring that stops prints no frequency figures; they read as 0
            set found [kerf::bench::parse [dict get $logs "$name $variant tune $corner"] \
                {f0_max_ghz tuning_ratio vpp_min_v out_vpp_min_v} "$name $variant tune $corner"]
            foreach figure {f0_max_ghz tuning_ratio} {
                if {![dict exists $found $figure]} {
                    dict set found $figure 0.0
                }
            }
            foreach figure {vpp_min_v out_vpp_min_v} {
                if {![dict exists $found $figure]} {
                    fail "$name $variant tune $corner: no $figure in the run's output"
                }
            }
            dict set figures $corner $found
        }
        set misses {}
        dict for {row by_corner} $every {
            dict for {corner target} $by_corner {
                set value [dict get $figures $corner [dict get {f0_max f0_max_ghz tuning_ratio tuning_ratio vpp_floor vpp_min_v out_swing out_vpp_min_v} $row]]
                if {$row eq "f0_max"} {
                    set value [expr {$value * 1e9}]
                }
                set slack [expr {$value / $target - 1.0}]
                if {$slack < 0} {
                    lappend misses [format "%s at %s %+.1f%%" $row $corner [expr {$slack * 100}]]
                }
            }
        }
        set burst [kerf::bench::read burst [dict get $logs "$name $variant burst tt"] "$name $variant burst tt"]
        set energy [expr {[dict exists $burst energy_pj] ? [format "%.2f pJ" [dict get $burst energy_pj]] : "not printed"}]
        set record [kerf::sizes::record [dict get $result sizes] [kerf::sizes::read [dict get $result sizes] $topology]]
        set verdict [expr {[dict get $result status] ? "exit 1: [string map {{kerf size: } {}} [dict get $result summary]]" : "exit 0"}]
        if {[dict get $result reach]} {
            append verdict " (out of reach)"
        }
        lappend lines [format "| %s | %s | %s | %d | %d | %s um, %s | %s | %s |" $name $variant $verdict \
            [dict get $result transients] [dict get $result runs] [dict get $record scale] [dict get $record fraction] \
            [expr {[llength $misses] ? "misses [join $misses {, }]" : "meets every row"}] $energy]
    }
}
set table [join $lines \n]
spill [file join $out table.md] $table\n
puts $table
say "wrote [relative [file join $out table.md]] in [elapsed $start]"

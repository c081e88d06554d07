# uwb_ring size sweep
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kerf::sizes
package require kerf::sweep

set usage "usage: tclsh perf/sweep.tcl NAME ?-base designs/uwb_ring.sizes? (-devices {fb1 fb2 fb3} -factors {0.5 1 2 4} | -points FILE) ?-views {schematic extracted}? ?-jobs 2?
views: schematic and extracted (the tune bench at every corner), wiring (make extract, then the wiring bench at ss)"
set script_name sweep
source [file join $root perf common.tcl]
set config signoff/uwb_ring.toml
set limits signoff/uwb_ring.limits.toml
set sizes_name designs/uwb_ring.sizes
set view_netlists {schematic schematic extracted layout wiring layout}

# Read the arguments
set name [lindex $argv 0]
if {$name eq {} || [string match -* $name] || [catch {kerf::sweep::check_name $name sweep}]} {
    usage
}
set options [dict create base [file join $root $sizes_name] views {schematic extracted} jobs 2]
set keys {base devices factors points views jobs}
set given [dict create]
set key {}
foreach word [lrange $argv 1 end] {
    if {[regexp {^-([a-z]+)$} $word -> option]} {
        if {$option ni $keys || [dict exists $given $option]} {
            usage
        }
        set key $option
        dict set given $key {}
    } elseif {$key eq {}} {
        usage
    } else {
        dict lappend given $key $word
    }
}

# Take a shell's {fb1 fb2 fb3}, which arrives as three words, as one list
dict for {key words} $given {
    set value [join $words]
    if {![llength $words] || [catch {llength $value} count]} {
        usage
    }
    if {$count == 1} {
        set value [lindex $value 0]
    }
    dict set options $key $value
}
set by_factor [expr {[dict exists $given devices] || [dict exists $given factors]}]
if {$by_factor == [dict exists $given points]} {
    usage
}
if {$by_factor && !([dict exists $given devices] && [dict exists $given factors])} {
    usage
}
set views [dict get $options views]
if {[catch {llength $views}] || ![llength $views] || [llength [lsort -unique $views]] != [llength $views]} {
    usage
}
foreach view $views {
    if {![dict exists $view_netlists $view]} {
        usage
    }
}
set jobs [dict get $options jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage
}
if {$by_factor} {
    set devices [dict get $options devices]
    set factors [dict get $options factors]
    if {[catch {llength $devices}] || [catch {llength $factors}] || ![llength $devices] || ![llength $factors]} {
        usage
    }
    foreach factor $factors {
        if {![string is double -strict $factor] || $factor <= 0} {
            usage
        }
    }
}

# Read the base sizes once, so a later edit of the file reaches no point
set base_path [file normalize [dict get $options base]]
if {[catch {
    set base [kerf::sizes::read_dict $base_path sizes]
    if {![dict exists $base variant]} {
        error "sizes file $base_path: no variant"
    }
    set topology_path [file join $root variants [dict get $base variant].tcl]
    set topology [kerf::sizes::topology $topology_path]
    set base [kerf::sizes::read $base_path $topology]
    set corners [kerf::sweep::spec_corners [file join $root $limits]]
} message]} {
    fail $message
}

# Make the sizes of each point
set points [dict create]
set lengths {}
if {[catch {
    if {$by_factor} {
        foreach factor $factors {
            set point [kerf::sweep::check_name x$factor point]
            if {[dict exists $points $point]} {
                error "factor $factor is given twice"
            }
            dict set points $point [dict create devices $devices factor $factor]
        }
    } else {
        dict for {point edits} [kerf::sweep::read_points [file normalize [dict get $options points]]] {
            dict set points $point [dict create devices [dict keys $edits] edits $edits]
            foreach {device change} $edits {
                if {![catch {dict exists $change l} has] && $has} {
                    lappend lengths $device
                }
            }
        }
    }
} message]} {
    fail $message
}

# Make the sweep folder, refusing one that is there
set sweep_folder [file join $root build sweep $name]
if {[file exists $sweep_folder]} {
    fail "[relative $sweep_folder] is there already: choose another NAME, or remove it"
}
file mkdir $sweep_folder
file copy $base_path [file join $sweep_folder base.sizes]

# List the project's sources
if {[catch {exec git -C $root ls-files -z --cached --others --exclude-standard} listing]} {
    fail "git ls-files failed: $listing"
}
set sources {}
foreach path [split [string trimright $listing \0] \0] {
    if {[string match build/* $path] || ![file isfile [file join $root $path]]} continue
    lappend sources $path
}
if {$sizes_name ni $sources} {
    fail "git ls-files does not list $sizes_name"
}

# Copy the sources and write the sizes of each point
# Every copy is made before the first build, so all points start from the
# same working tree even when it changes during the sweep.
dict for {point plan} $points {
    set folder [file join $sweep_folder $point]
    file mkdir $folder
    foreach path $sources {
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $root $path] [file join $folder $path]
    }
    dict set points $point folder $folder
    dict set points $point results {}

    set sizes_path [file join $folder $sizes_name]
    set header [join [list \
        "uwb_ring sizes, [dict get $base variant] variant" \
        "Written by perf/sweep.tcl for point $point of sweep $name, from [relative $base_path]." \
        "Widths are total widths in um over nf fingers, lengths in um."] \n]
    if {[catch {
        if {[dict exists $plan factor]} {
            set sizes [kerf::sweep::scale $base [dict get $plan devices] [dict get $plan factor]]
        } else {
            set sizes [kerf::sweep::edit $base [dict get $plan edits]]
        }
        kerf::sweep::write_sizes $sizes_path $sizes $header
        kerf::sizes::read $sizes_path $topology
        dict set points $point widths [kerf::sweep::widths $sizes [dict get $plan devices] $lengths]
    } message]} {
        set log [file join $folder sizes.log]
        set channel [open $log w]
        puts $channel $message
        close $channel
        dict set points $point widths [join [dict get $plan devices] {, }]
        dict set points $point refused "sizes refused: $message"
        dict set points $point log $log
    }
}


# Queue and run the points
set queue {}
set running 0
set failures 0
set sweep_start [clock seconds]

proc start_points {} {
    global queue running jobs points
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue point]
        if {[dict exists $points $point refused]} {
            say "$point refused: see [relative [dict get $points $point log]]"
            incr ::failures
            continue
        }
        incr running
        dict set points $point start [clock seconds]
        say "$point start: [dict get $points $point widths]"
        set folder [dict get $points $point folder]
        launch $folder {make netlist layout} [file join $folder build.log] [list built $point]
    }
    if {!$running && ![llength $queue]} {
        set ::finished 1
    }
}

proc built {point status} {
    global points views
    set folder [dict get $points $point folder]
    if {$status ne "0"} {
        set log [relative [file join $folder build.log]]
        foreach view $views {
            dict set points $point results $view [list failed "make exited $status; see $log"]
        }
        finish_point $point
        return
    }
    say "$point built in [elapsed [dict get $points $point start]]"
    simulate $point [lindex $views 0]
}

# Start one view of a point
# The wiring view extracts the layout at each corner's style first.
proc simulate {point view} {
    global points
    set folder [dict get $points $point folder]
    dict set points $point view_start [clock seconds]
    if {$view eq "wiring"} {
        launch $folder {make extract} [file join $folder extract.log] [list extracted $point]
    } else {
        run_signoff $point $view
    }
}

proc extracted {point status} {
    global points
    set folder [dict get $points $point folder]
    if {$status ne "0"} {
        set log [relative [file join $folder extract.log]]
        dict set points $point results wiring [list failed "make extract exited $status; see $log"]
        view_done $point wiring
        return
    }
    run_signoff $point wiring
}

# Start signoff sim for one view of a point
# Each view has its own --out, so a later run does not empty an earlier
# one's folder and its logs stay for reading.
proc run_signoff {point view} {
    global points config cores
    set folder [dict get $points $point folder]
    if {$view eq "wiring"} {
        set command [list signoff sim $config wiring --corner ss --out build/signoff/wiring]
    } else {
        set command [list signoff sim $config tune -j $cores --out build/signoff/tune.$view]
    }
    if {$view eq "schematic"} {
        lappend command --schematic
    }
    launch $folder $command [file join $folder $view.log] [list simulated $point $view]
}

# Take the figures of one view
# signoff sim exits 1 when a row is missed as well as when a run fails, so
# the values file decides: a failed run leaves its rows without values.
proc simulated {point view status} {
    global points view_netlists corners
    set folder [dict get $points $point folder]
    set log [relative [file join $folder $view.log]]
    if {$view eq "wiring"} {
        set values [file join $folder build signoff wiring spec values.csv]
    } else {
        set values [file join $folder build signoff tune.$view spec values.csv]
    }
    if {$status ni {0 1}} {
        dict set points $point results $view [list failed "signoff sim exited $status; see $log"]
    } elseif {[catch {
        if {$view eq "wiring"} {
            set summary [kerf::sweep::read_wiring $values]
        } else {
            set figures [kerf::sweep::read_values $values $corners [dict get $view_netlists $view]]
            set summary [kerf::sweep::summary $figures]
        }
        file copy $values [file join $folder $view.csv]
    } message]} {
        dict set points $point results $view [list failed "$message; see $log"]
    } else {
        dict set points $point results $view [list done $summary]
    }
    view_done $point $view
}

# Report one view and start the next
proc view_done {point view} {
    global points views
    say "$point $view [lindex [dict get $points $point results $view] 0] in [elapsed [dict get $points $point view_start]]"

    set next [lindex $views [lsearch -exact $views $view]+1]
    if {$next ne {}} {
        simulate $point $next
    } else {
        finish_point $point
    }
}

proc finish_point {point} {
    global points running
    set failed 0
    dict for {view result} [dict get $points $point results] {
        if {[lindex $result 0] eq "failed"} {
            set failed 1
        }
    }
    incr ::failures $failed
    say "$point end: [expr {$failed ? {failed} : {done}}] in [elapsed [dict get $points $point start]]"
    incr running -1
    start_points
}

# Stop the sweep on an error inside a callback, which would otherwise leave vwait waiting
interp bgerror {} {apply {{message options} {
    puts stderr "sweep: [dict get $options -errorinfo]"
    exit 1
}}}

# Share two ngspice runs among the points that run side by side
set queue [dict keys $points]
set cores [expr {max(1, 2 / min($jobs, [llength $queue]))}]
say "sweep $name: [llength $queue] points, views [join $views {, }], [dict get $options jobs] at once, signoff -j $cores; base [relative $base_path]"
after idle start_points
vwait finished

# Write the table
proc cell {text} {
    return [string map {| \\|} $text]
}

# List the columns of a view
proc columns {view} {
    if {$view eq "wiring"} {
        return [list "wiring f0_max at ss (GHz)" "wiring first crossing at ss (ns)"]
    }
    return [list "$view f0_max at ss (GHz)" "$view least tuning ratio" \
        "$view least ring Vpp (V)" "$view least OUT swing (V)"]
}

# Fill a view's cells, failed or done
proc failed_cells {view text} {
    return [list "failed: $text" {*}[lrepeat [expr {[llength [columns $view]] - 1}] {}]]
}

proc done_cells {view summary} {
    if {$view eq "wiring"} {
        return [list [format %.5g [dict get $summary f0_max_ss]] [format %.4g [dict get $summary first_crossing_ss]]]
    }
    set cells [list [format %.5g [dict get $summary f0_max_ss]]]
    foreach figure {tuning_ratio vpp_floor out_swing} {
        lassign [dict get $summary $figure] value corner
        lappend cells "[format %.5g $value] ($corner)"
    }
    return $cells
}

set heading [list Point "Widths (um)"]
foreach view $views {
    lappend heading {*}[columns $view]
}
set lines [list "| [join $heading { | }] |" "|[string repeat ---| [llength $heading]]"]
dict for {point plan} $points {
    set row [list $point [dict get $plan widths]]
    foreach view $views {
        if {[dict exists $plan refused]} {
            lappend row {*}[failed_cells $view "[dict get $plan refused]; see [relative [dict get $plan log]]"]
            continue
        }
        lassign [dict get $plan results $view] state detail
        if {$state eq "failed"} {
            lappend row {*}[failed_cells $view $detail]
        } else {
            lappend row {*}[done_cells $view $detail]
        }
    }
    lappend lines "| [join [lmap text $row {cell $text}] { | }] |"
}

set text "# Sweep $name\n\n"
append text "The points were built from [relative $base_path] (copied to base.sizes here). "
set tuned [lsearch -all -inline -not -exact $views wiring]
if {[llength $tuned]} {
    append text "The [join $tuned { and }] columns were simulated with `signoff sim $config tune` "
    append text "at the corners [join $corners {, }], and the corner of each least value is in parentheses. "
}
if {"wiring" in $views} {
    append text "The wiring columns come from `make extract` and `signoff sim $config wiring --corner ss`, "
    append text "the tune and burst benches on the project's hrhc extraction at ss. "
}
set text "[string trimright $text]\n\n[join $lines \n]\n"
set table_path [file join $sweep_folder table.md]
set channel [open $table_path w]
puts -nonewline $channel $text
close $channel

puts ""
puts [join $lines \n]
puts ""
say "sweep $name: [dict size $points] points, $failures failed, [elapsed $sweep_start]; table in [relative $table_path]"
exit [expr {$failures > 0}]

# uwb_ring frequency loss by resistor layer and by net
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kerf::layers
package require kerf::paths
package require kerf::rc
package require kerf::sizes

set usage "usage: tclsh perf/loss_layers.tcl GDS ?-style hrhc? ?-tables {layers nets}? ?-topology FILE? ?-jobs 2?"
set script_name loss_layers
source [file join $root perf common.tcl]

# Read the arguments
set options [dict create -style hrhc -tables {layers nets} -topology {} -jobs 2]
set given {}
set inputs {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {[dict exists $options $word]} {
        incr index
        if {$word in $given || $index >= [llength $argv]} {
            usage
        }
        lappend given $word
        dict set options $word [lindex $argv $index]
    } elseif {[string match -* $word]} {
        usage
    } else {
        lappend inputs $word
    }
}
set style [dict get $options -style]
set tables [dict get $options -tables]
set jobs [dict get $options -jobs]
if {[llength $inputs] != 1 || ![dict exists $kerf::layers::sections $style] || \
        ![llength $tables] || [llength [lsearch -all -not -regexp $tables {^(layers|nets)$}]] || \
        ![string is integer -strict $jobs] || $jobs < 1} {
    usage
}
set gds [file normalize [lindex $inputs 0]]
if {![file readable $gds]} {
    fail "GDS $gds: not found"
}

# Find the kit's Magic files, the models, the tools and the topology
set magic_folder [file join [pdk_root] sky130A libs.tech magic]
set tech_path [file join $magic_folder sky130A.tech]
set magicrc_path [file join $magic_folder sky130A.magicrc]
foreach path [list $tech_path $magicrc_path] {
    if {![file readable $path]} {
        fail "kit file $path: not found"
    }
}
set models [f0_models]
foreach tool {magic ngspice} {
    if {[auto_execok $tool] eq {}} {
        fail "$tool: not found"
    }
}
set extract_script [file join $root layout extract.tcl]
set topology_path [dict get $options -topology]
if {$topology_path eq {}} {
    set topology_path [file join $root variants [string trim [slurp [file join $root designs winner]]].tcl]
}
if {[catch {kerf::sizes::topology [file normalize $topology_path]} topology]} {
    fail $topology
}

# Choose the folder of the kit-file copies, outside the project
set temporary_root [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne {} ? $env(TMPDIR) : "/tmp"}]
set temporary [file join [file normalize $temporary_root] kerf-loss-layers-[pid]]
if {[string first $root/ $temporary/] == 0} {
    fail "temporary folder $temporary is inside the project; set TMPDIR elsewhere"
}
if {[file exists $temporary]} {
    fail "temporary folder $temporary exists already"
}

# Edit the kit files for every layer row before anything runs
# A group line that is missing, doubled or garbled stops the script here,
# because the row would otherwise measure the unchanged style.
set tech [slurp $tech_path]
set magicrc [slurp $magicrc_path]
set layers [dict create style_$style [dict create style $style tech $tech label "$style, unchanged"]]
if {"layers" in $tables} {
    if {$style ne "nominal"} {
        dict set layers style_nominal [dict create style nominal tech $tech label "nominal style"]
    }
    set settings [expr {$style eq "nominal" ? {short} : {short nominal}}]
    foreach group [dict keys $kerf::layers::groups] {
        foreach setting $settings {
            if {[catch {kerf::layers::edit $tech $style $group $setting} edited]} {
                fail "layer group $group at $setting values, style $style: $edited"
            }
            lassign $edited text changes
            dict set layers ${group}_$setting [dict create style $style tech $text]
            foreach change $changes {
                lassign $change key old new
                say "${group}_$setting: $key $old -> $new"
            }
        }
    }
}

# Point each row's magicrc at its own tech file
dict for {row plan} $layers {
    set copy [file join $temporary $row sky130A.tech]
    if {[catch {kerf::layers::magicrc $magicrc $copy} text]} {
        fail "$magicrc_path: $text"
    }
    dict set layers $row copy $copy
    dict set layers $row magicrc $text
}

# Extract each layer row with its own copy of the kit files
set output [file join $root build loss_layers [file rootname [file tail $gds]]-$style]
set started [clock seconds]
say "loss_layers: [dict size $layers] extractions of [relative $gds] into [relative $output], kit copies in $temporary"
file mkdir $temporary
set problem {}
try {
    dict for {row plan} $layers {
        set copies [file dirname [dict get $plan copy]]
        file mkdir $copies
        spill [dict get $plan copy] [dict get $plan tech]
        spill [file join $copies sky130A.magicrc] [dict get $plan magicrc]
        set folder [file join $output layers $row]
        file mkdir $folder
        set begin [clock seconds]
        if {[catch {kerf::rc::extract $gds [dict get $plan style] $folder $extract_script \
                [file join $copies sky130A.magicrc]} summary]} {
            dict set layers $row failed "extraction: $summary"
            say "$row extraction failed in [elapsed $begin]: $summary"
            continue
        }
        dict set layers $row netlist [file join $folder uwb_ring.spice]
        dict set layers $row deck [file join $folder f0.sp]
        dict set layers $row log [file join $folder f0.log]
        say [format "%s extracted in %s: %d resistors, %.1f kohm" $row [elapsed $begin] \
            [dict get $summary resistors] [expr {[dict get $summary ohms] / 1e3}]]
    }
} on error {message} {
    set problem $message
} finally {
    file delete -force $temporary
}
if {$problem ne {}} {
    fail $problem
}

# Name every net of the unchanged extraction and short each in turn
set nets [dict create]
if {"nets" in $tables} {
    set folder [file join $output nets]
    file mkdir $folder
    set base [dict get $layers style_$style]
    if {[dict exists $base failed]} {
        dict set nets nets [dict create label "every net" failed "no extraction at $style"]
    } elseif {[catch {
        set text [slurp [dict get $base netlist]]
        set names [kerf::paths::name_nets [kerf::paths::parse_netlist $text netlist] $topology]
        set named [kerf::paths::rename_nets $text $names]
        set parsed [kerf::paths::parse_netlist $named "named netlist"]
    } message]} {
        dict set nets nets [dict create label "every net" failed "[relative [dict get $base netlist]]: $message"]
    } else {
        spill [file join $folder named.spice] $named
        dict set nets named [dict create label "none, nets named" magic {} shorted 0 \
            netlist [file join $folder named.spice] deck [file join $folder named.sp] log [file join $folder named.log]]
        foreach group [dict keys $kerf::paths::groups] {
            dict set nets group_$group [dict create label "$group group" magic {} kind group name $group]
        }

        # Add a row for each net, ports first, then in the order of the topology's devices
        set order [dict get $topology ports]
        dict for {device spec} [dict get $topology devices] {
            foreach terminal {d g s} {
                if {[dict get $spec $terminal] ni $order} {
                    lappend order [dict get $spec $terminal]
                }
            }
        }
        foreach role $order {
            dict for {net named_role} $names {
                if {$named_role ne $role} continue
                dict set nets net_$role [dict create label $role magic [expr {$role eq $net ? "label" : $net}] \
                    kind net name $role]
            }
        }

        # Short the resistors of each row in its own copy
        dict for {row plan} $nets {
            if {![dict exists $plan kind]} continue
            set name [dict get $plan name]
            if {[catch {
                if {[dict get $plan kind] eq "group"} {
                    set count [llength [kerf::paths::group_resistors $named $name]]
                    set shorted [kerf::paths::short_group $named $name]
                } else {
                    set count [llength [kerf::paths::net_indices $parsed $name]]
                    set shorted [kerf::paths::short_net $named $name]
                }
            } message]} {
                dict set nets $row failed $message
                continue
            }
            spill [file join $folder $row.spice] $shorted
            dict set nets $row netlist [file join $folder $row.spice]
            dict set nets $row shorted $count
            dict set nets $row deck [file join $folder $row.sp]
            dict set nets $row log [file join $folder $row.log]
        }
    }
}

# Run every deck
set rows [dict merge $layers $nets]
set runs 0
dict for {row plan} $rows {
    if {[dict exists $plan failed]} continue
    spill [dict get $plan deck] [f0_deck $models [dict get $plan netlist]]
    incr runs
}
say "loss_layers: $runs runs of $f0_deck_name at $f0_process, $jobs at once"
set rows [run_rows $rows $jobs]

# Figure of one row and its change, or its failure
proc cells {row} {
    global rows reference
    if {![dict exists $rows $row]} {
        return [list {} {}]
    }
    if {[dict exists $rows $row failed]} {
        return [list "failed: [dict get $rows $row failed]" {}]
    }
    set f0 [dict get $rows $row f0]
    return [list [format %.3f $f0] [percent_change $f0 $reference]]
}

# Print the tables against the unchanged style
set reference {}
if {[dict exists $rows style_$style f0]} {
    set reference [dict get $rows style_$style f0]
}
if {"layers" in $tables} {
    puts ""
    puts "| Resistors | Tech lines | f0 at 1 mohm (GHz) | Change (%) | f0 at nominal values (GHz) | Change (%) |"
    puts "|---|---|---|---|---|---|"
    foreach row [list style_$style style_nominal] {
        if {![dict exists $layers $row]} continue
        puts "| [dict get $layers $row label] |  | [join [cells $row] { | }] |  |  |"
    }
    foreach group [dict keys $kerf::layers::groups] {
        set lines [join [lmap key [dict get $kerf::layers::groups $group] {lindex $key 1}] " "]
        puts "| $group | $lines | [join [cells ${group}_short] { | }] | [join [cells ${group}_nominal] { | }] |"
    }
}
if {"nets" in $tables} {
    puts ""
    puts "| Shorted | Magic's name | Resistors | f0 (GHz) | Change (%) |"
    puts "|---|---|---|---|---|"
    puts "| none, $style unchanged |  | 0 | [join [cells style_$style] { | }] |"
    dict for {row plan} $nets {
        set magic [expr {[dict exists $plan magic] ? [dict get $plan magic] : {}}]
        set shorted [expr {[dict exists $plan shorted] ? [dict get $plan shorted] : {}}]
        puts "| [dict get $plan label] | $magic | $shorted | [join [cells $row] { | }] |"
    }
}
puts ""
set failures [llength [lsearch -all [lmap plan [dict values $rows] {dict exists $plan failed}] 1]]
say "loss_layers: [dict size $rows] rows, $failures failed, [elapsed $started]"
exit [expr {$failures > 0}]

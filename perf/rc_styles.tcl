# uwb_ring f0 at ss at each of Magic's extraction styles
# Run outside CI, from the project's root, after make layout:
#     tclsh perf/rc_styles.tcl ?-jobs 4?
# For each style it extracts the block as kerf extract does, into
# build/rc_styles, then runs one point at ss (VCTRL 0 V, 100 fF on OUT, f0
# over rises 3 to 7) on the project's extraction and on Magic's raw
# resistive netlist, and prints the table of the block's guide, "RC corners".
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kerf::rc
package require kerf::size
package require kerf::corners

set jobs 4
if {[llength $argv] == 2 && [lindex $argv 0] eq "-jobs" && [string is integer -strict [lindex $argv 1]] && [lindex $argv 1] > 0} {
    set jobs [lindex $argv 1]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh perf/rc_styles.tcl ?-jobs N?"
    exit 1
}
set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] && $env(PDK) ne {} ? $env(PDK) : "sky130A"}]
set out [file join $root build rc_styles]
file mkdir $out
set styles {nominal hrlc lrhc hrhc lrlc}
set corner [kerf::corners::get [kerf::corners::read [file join $root signoff uwb_ring.limits.toml]] ss]

# Extractions
set gds [file join $root build gds uwb_ring.gds]
set magicrc [file join $pdk_root $pdk libs.tech magic $pdk.magicrc]
set figures {}
foreach style $styles {
    puts "rc_styles: extracting at $style"
    flush stdout
    set folder [file join $out $style]
    if {[catch {kerf::rc::extract $gds $style $folder [file join $root layout extract.tcl] $magicrc} summary]} {
        puts stderr "rc_styles: extraction failed at $style: $summary"
        exit 1
    }
    dict set figures $style [dict create ohms [dict get $summary ohms] \
        ground [dict get $summary to_substrate] between [dict get $summary between]]

    # Magic's raw resistive netlist as the block
    set text [kerf::run::slurp [file join $folder resistive resistive.spice]]
    regsub -line {^\.subckt \S+ .*$} $text {.subckt uwb_ring VDD VSS EN VCTRL OUT} text
    kerf::run::spill [file join $folder raw.spice] $text
}

# One point at ss on each netlist
set tasks {}
foreach style $styles {
    foreach {kind netlist} [list project [file join $out $style uwb_ring.spice] raw [file join $out $style raw.spice]] {
        set folder [file join $out $style f0_$kind]
        file mkdir $folder
        kerf::run::spill [file join $folder points.sp] [kerf::size::deck $corner {low} $pdk_root $pdk {} $netlist uwb_ring]
        lappend tasks [list $style,$kind $folder [file join $folder points.sp]]
    }
}
puts "rc_styles: [llength $tasks] runs at ss, $jobs at a time"
flush stdout
set logs [kerf::run::logs $tasks $jobs]
dict for {key text} $logs {
    lassign [split $key ,] style kind
    dict set figures $style $kind [dict get [kerf::size::parse_points $text {low}] low f0]
}

# Table, each style against the nominal one
set base [dict get $figures nominal]
puts "| style | summed R | lumped C to VSS / between nets | f0 at ss, Magic's resistive netlist | f0 at ss, the project's extraction |"
puts "| --- | --- | --- | --- | --- |"
foreach style $styles {
    set row [dict get $figures $style]
    if {$style eq "nominal"} {
        puts [format "| nominal | %.1f kohm | %.2f / %.2f fF | %.3f GHz | %.3f GHz |" [expr {[dict get $row ohms] / 1e3}] \
            [expr {[dict get $row ground] * 1e15}] [expr {[dict get $row between] * 1e15}] \
            [expr {[dict get $row raw] / 1e9}] [expr {[dict get $row project] / 1e9}]]
        continue
    }
    set parts {}
    foreach key {ohms ground between raw project} {
        lappend parts [expr {([dict get $row $key] / [dict get $base $key] - 1.0) * 100.0}]
    }
    lassign $parts r g b raw project
    puts [format "| %s | %+.1f%% | %+.1f%% / %+.1f%% | %.3f GHz (%+.1f%%) | %.3f GHz (%+.1f%%) |" $style $r $g $b \
        [expr {[dict get $row raw] / 1e9}] $raw [expr {[dict get $row project] / 1e9}] $project]
}

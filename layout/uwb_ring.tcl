# uwb_ring layout

# Find the project
set root [file normalize [file join [file dirname [info script]] ..]]
if {![file isdirectory [file join $root variants]]} {
    set root [pwd]
}
set gds_path [file join $root build gds uwb_ring.gds]
set lef_path [file join $root build lef uwb_ring.lef]

proc fail {message} {
    puts stderr "uwb_ring layout: $message"
    exit 1
}

# Read topology and sizes
lappend auto_path [file join $root lib]
if {[catch {
    package require kerf::sizes
    set topology [kerf::sizes::topology [file join $root variants inverter_pmos.tcl]]
    set sizes [kerf::sizes::read [file join $root designs uwb_ring.sizes] $topology]
} message]} {
    fail $message
}
puts "uwb_ring layout: read [dict size [dict get $sizes devices]] device sizes"

# Draw the block
if {[catch {
    source [file join $root layout draw.tcl]
    source [file join $root layout route.tcl]
    source [file join $root layout floorplan.tcl]
} message]} {
    fail "$message\n$errorInfo"
}

# Check in Magic's full rules
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "uwb_ring layout: %.2f x %.2f um" [expr {double($x1 - $x0) / $draw::grid}] \
    [expr {double($y1 - $y0) / $draw::grid}]]
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "uwb_ring layout: $errors DRC errors in Magic's full rules"
foreach {why boxes} [drc listall why] {
    puts "uwb_ring layout:   $why at [lindex $boxes 0]"
}

# Write GDS
if {[catch {
    file mkdir [file dirname $gds_path]
    gds write $gds_path
} message]} {
    fail $message
}
puts "uwb_ring layout: wrote $gds_path"

# Write LEF
# -hide covers everything but the pins with one obstruction a layer.
if {[catch {
    file mkdir [file dirname $lef_path]
    lef write [file rootname $lef_path] -hide
} message]} {
    fail $message
}
puts "uwb_ring layout: wrote $lef_path"
quit -noprompt

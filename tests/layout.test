# Layout script on changed sizes
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Magic's rc file of the kit
proc magic_rc {} {
    set rc [file join [kit_root] sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rc]} {
        error "no Magic rc file at $rc"
    }
    return $rc
}

# Copy of the project's layout inputs in a scratch folder
proc layout_copy {name} {
    set directory [scratch layout-$name]
    foreach folder {layout lib variants designs} {
        file copy [file join $::root $folder] [file join $directory $folder]
    }
    return $directory
}

# Run the layout script in a copy, giving its log
proc run_layout {directory name} {
    puts "   running the layout script on $name"
    set here [pwd]
    cd $directory
    set ::env(PDK_ROOT) [kit_root]
    set status [catch {exec magic -dnull -noconsole -rcfile [magic_rc] layout/uwb_ring.tcl < /dev/null 2>@1} log]
    cd $here
    if {$status} {
        error "layout script failed: [lindex [split $log \n] end]"
    }
    return $log
}

# Draw the block in a copy with some sizes changed, giving Magic's error count
proc drc_errors {name changes} {
    set directory [layout_copy $name]
    set path [file join $directory designs uwb_ring.sizes]
    set text [slurp $path]
    dict for {device size} $changes {
        if {![regsub -line "^(\\s+$device\\s+)\\{\[^\}\]*\\}" $text "\\1{$size}" text]} {
            error "no device $device in the sizes file"
        }
    }
    kerf::run::spill $path $text

    set log [run_layout $directory $name]
    if {[regexp -all {uwb_ring layout: (\d+) DRC errors in Magic's full rules} $log] != 1} {
        error "no single error count in the layout log"
    }
    regexp {uwb_ring layout: (\d+) DRC errors in Magic's full rules} $log -> count
    file delete -force $directory
    return $count
}

test layout-committed {the committed sizes draw with no error} -body {
    drc_errors committed {}
} -result 0

test layout-switch-nmos-2u {a 2 um single-finger switch NMOS draws with no error} -body {
    drc_errors switch_nmos_2u {
        sw1_n {w 2 l 0.15 nf 1} sw2_n {w 2 l 0.15 nf 1} sw3_n {w 2 l 0.15 nf 1}
    }
} -result 0

test layout-apart {a footer of odd fingers and a switch PMOS wider than its feedback PMOS draw apart with no error} -body {
    drc_errors apart {
        s1_foot {w 15.4 l 0.15 nf 7} sw1_p {w 3.5 l 0.18 nf 2}
    }
} -result 0

test layout-no-device {a change to a device the sizes file lacks is an error} -body {
    drc_errors missing {sw9_n {w 1 l 0.15 nf 1}}
} -returnCodes error -result {no device sw9_n in the sizes file}

# Run placement steps on devices generated alone with the layout's helpers
# Each device is a name, a row, a kind, w, nf, its even and odd nets and an x
# for its diffusion's left edge, or "-" to leave it unplaced. The steps are
# commands run in order; each gives its result, the left edge of the device
# it names when the result is empty, or the error that stops it.
proc placement {devices steps} {
    set directory [scratch placement]
    set script [file join $directory placement.tcl]
    kerf::run::spill $script [string map [list @DRAW@ [file join $::root layout draw.tcl] \
            @ROUTE@ [file join $::root layout route.tcl] @DEVICES@ $devices @STEPS@ $steps] {
        snap internal
        source {@DRAW@}
        source {@ROUTE@}
        foreach {name row kind w nf nets x} {@DEVICES@} {
            set model [expr {$kind eq "pfet" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
            draw::make_device $name $model $w 0.15 $nf bottom $nets
            draw::put $name row $row
            if {$x ne "-"} {
                draw::set_left $name $x
                set route::placed($name) 1
            }
        }
        foreach step {@STEPS@} {
            if {[catch {eval $step} result]} {
                puts "step error: $result"
            } elseif {$result ne ""} {
                puts "step $result"
            } else {
                lassign [draw::diff [lindex $step 1]] x0
                puts "step [lindex $step 1] at $x0"
            }
        }
        quit -noprompt
    }]
    puts "   placing [expr {[llength $devices] / 7}] devices alone"
    set here [pwd]
    cd $directory
    set ::env(PDK_ROOT) [kit_root]
    set status [catch {exec magic -dnull -noconsole -rcfile [magic_rc] $script < /dev/null 2>@1} log]
    cd $here
    file delete -force $directory
    if {$status} {
        error "magic failed: [lindex [split $log \n] end]"
    }
    return [lmap line [lsearch -all -inline -regexp [split $log \n] {^step }] {string range $line 5 end}]
}

test layout-place-before-room {a device placed before another fits at exactly the diffusion spacing from its left neighbour, and one unit less is an error} -body {
    # A 0.5 um single finger is 146 units wide, so a gap of 2 * 56 + 146
    # between diffusions just holds one.
    placement {
        left   N nfet 0.5 1 {VSS a} 0
        right  N nfet 0.5 1 {VSS b} 404
        tight  N nfet 0.5 1 {VSS c} 807
        snug   N nfet 0.5 1 {a f} -
        over   N nfet 0.5 1 {c f} -
    } {{route::place_before snug right} {route::place_before over tight}}
} -result {{snug at 202} {error: no room for over before tight beside right}}

test layout-abut-nets {a device abutted to another that ends on another net is an error} -body {
    placement {
        first  P pfet 2.96 2 {f1 a} 0
        second P pfet 2.96 2 {f2 ring} -
    } {{route::abut second first}}
} -result {{error: devices first and second do not meet on one net}}

test layout-abut-height {abutted devices of one finger width meet at the contact pitch, and a finger 0.01 um wider is an error} -body {
    placement {
        first  P pfet 2.96 2 {f1 a} 0
        second P pfet 2.96 2 {f1 ring} -
        third  P pfet 2.98 2 {f1 b} -
    } {{route::abut second first} {route::abut third second}}
} -result {{second at 264} {error: devices second and third differ in height}}

test layout-link-sides {a gate link at the left end crosses the later start of the two gate bars and one at the right end the earlier end, in both orders} -body {
    # In the first pair the N gate bar starts and ends later, in the second
    # the P gate bar does.
    lassign [placement {
        p1 P pfet 2.96 2 {VDD a} 0
        n1 N nfet 1.0  1 {VSS a} 120
        p2 P pfet 2.96 2 {VDD b} 1100
        n2 N nfet 1.0  1 {VSS b} 1080
    } {
        {draw::gate_span p1} {draw::gate_span n1} {draw::gate_span p2} {draw::gate_span n2}
        {set route::link_sides {p1 left p2 left}} {route::link_x p1 n1} {route::link_x p2 n2}
        {set route::link_sides {p1 right p2 right}} {route::link_x p1 n1} {route::link_x p2 n2}
    }] p1 n1 p2 n2 sides1 left1 left2 sides2 right1 right2
    list [expr {[lindex $n1 0] > [lindex $p1 0] && [lindex $n1 1] > [lindex $p1 1]}] \
        [expr {[lindex $p2 0] > [lindex $n2 0] && [lindex $p2 1] > [lindex $n2 1]}] \
        [expr {$left1 == [lindex $n1 0] + 34}] [expr {$left2 == [lindex $p2 0] + 34}] \
        [expr {$right1 == [lindex $p1 1] - 34}] [expr {$right2 == [lindex $n2 1] - 34}]
} -result {1 1 1 1 1 1}

test layout-link-side-garbled {a link side other than left or right is an error} -body {
    placement {
        p1 P pfet 2.96 2 {VDD a} 0
        n1 N nfet 1.0  1 {VSS a} 100
    } {{set route::link_sides {p1 sideways}} {route::link_x p1 n1}}
} -result {{p1 sideways} {error: link side of p1 is sideways, not left or right}}

# Pins of a LEF: name -> {direction use layer}
proc lef_pins {text} {
    set pins {}
    foreach {all name body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $text] {
        if {![regexp {DIRECTION (\S+) ;} $body -> direction]} {
            error "pin $name has no direction"
        }
        if {![regexp {USE (\S+) ;} $body -> use]} {
            error "pin $name has no use"
        }
        if {![regexp {LAYER (\S+) ;} $body -> layer]} {
            error "pin $name has no layer"
        }
        dict set pins $name [list $direction $use $layer]
    }
    return $pins
}

test layout-lef {the layout script writes a block LEF of the layout's size with every port as a pin} -body {
    set directory [layout_copy lef]
    set log [run_layout $directory "the committed sizes for the LEF"]
    if {![regexp {uwb_ring layout: ([0-9.]+) x ([0-9.]+) um} $log -> width height]} {
        error "no size in the layout log"
    }
    set text [slurp [file join $directory build lef uwb_ring.lef]]
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> lef_width lef_height]} {
        error "no SIZE in the LEF"
    }
    regexp {CLASS (\S+) ;} $text -> class
    set pins [lef_pins $text]
    file delete -force $directory
    list $class [expr {abs($lef_width - $width) < 0.005 && abs($lef_height - $height) < 0.005}] \
        [lsort [dict keys $pins]] [dict get $pins VDD] [dict get $pins VSS] [dict get $pins EN] \
        [dict get $pins VCTRL] [dict get $pins OUT]
} -result {BLOCK 1 {EN OUT VCTRL VDD VSS} {INOUT POWER met1} {INOUT GROUND met1} {INPUT SIGNAL met1} {INPUT ANALOG met2} {OUTPUT SIGNAL met1}}

test layout-lef-pins-garbled {a LEF pin with no direction is an error} -body {
    lef_pins "  PIN EN\n    USE SIGNAL ;\n    PORT\n      LAYER met1 ;\n    END\n  END EN\n"
} -returnCodes error -result {pin EN has no direction}

cleanupTests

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

# Draw the block in a copy with some sizes changed, giving Magic's error count
proc drc_errors {name changes} {
    set directory [scratch layout-$name]
    foreach folder {layout lib variants designs} {
        file copy [file join $::root $folder] [file join $directory $folder]
    }
    set path [file join $directory designs uwb_ring.sizes]
    set text [slurp $path]
    dict for {device size} $changes {
        if {![regsub -line "^(\\s+$device\\s+)\\{\[^\}\]*\\}" $text "\\1{$size}" text]} {
            error "no device $device in the sizes file"
        }
    }
    kerf::run::spill $path $text

    puts "   running the layout script on $name"
    set here [pwd]
    cd $directory
    set ::env(PDK_ROOT) [kit_root]
    set status [catch {exec magic -dnull -noconsole -rcfile [magic_rc] layout/uwb_ring.tcl < /dev/null 2>@1} log]
    cd $here
    if {$status} {
        error "layout script failed: [lindex [split $log \n] end]"
    }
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

test layout-no-device {a change to a device the sizes file lacks is an error} -body {
    drc_errors missing {sw9_n {w 1 l 0.15 nf 1}}
} -returnCodes error -result {no device sw9_n in the sizes file}

cleanupTests

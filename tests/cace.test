# make cace on stand-in CACE installs
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Make a stand-in venv whose bin/cace runs a shell body
proc stand_in {name body} {
    set folder [scratch cace-$name]
    file mkdir [file join $folder bin]
    set path [file join $folder bin cace]
    kerf::run::spill $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    return $folder
}

# Run make cace on a venv folder, giving its exit status and output
proc make_cace {folder} {
    puts "   running make cace with CACE_ENV=[file tail $folder]"
    set status 0
    if {[catch {exec make -s -C $::root cace CACE_ENV=$folder 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

test cace-starts {a cace that prints its version passes} -body {
    make_cace [stand_in starts {echo "cace 2.13.0"}]
} -result {0 {make cace: cace 2.13.0 starts}}

test cace-no-tkinter {a cace that stops on an import fails with its last error line} -body {
    lassign [make_cace [stand_in no-tkinter {
echo "Traceback (most recent call last):" >&2
echo "  File \"cace/parameter/parameter.py\", line 21, in <module>" >&2
echo "ModuleNotFoundError: No module named 'tkinter'" >&2
echo "" >&2
exit 1}]] status output
    list [expr {$status != 0}] [regexp -line {^make cace: \S+/bin/cace cannot start: ModuleNotFoundError: No module named 'tkinter'$} $output]
} -result {1 1}

test cace-silent-failure {a cace that exits 1 with no output fails} -body {
    lassign [make_cace [stand_in silent {exit 1}]] status output
    list [expr {$status != 0}] [regexp -line {^make cace: \S+/bin/cace cannot start: it printed nothing$} $output]
} -result {1 1}

cleanupTests

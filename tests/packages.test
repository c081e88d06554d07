# System package check of bin/install-packages
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Path of a command's executable
# A python3 shim (pyenv) needs its own PATH, so the link takes the
# interpreter that the shim runs.
proc real_command {command} {
    set found [auto_execok $command]
    if {$found eq {}} {
        error "no $command on PATH for the stand-in folder"
    }
    if {$command eq "python3"} {
        return [exec python3 -c {import sys; print(sys.executable)}]
    }
    return [lindex $found 0]
}

# Make a PATH folder of links to the commands the check calls, less those left out
# A stand-in body replaces a command where one is given.
proc command_folder {name {left_out {}} {stand_ins {}}} {
    set folder [scratch packages-$name]
    foreach command {bash env tclsh make rsync patch gnuplot python3 id cat} {
        if {$command in $left_out} continue
        set path [file join $folder $command]
        if {[dict exists $stand_ins $command]} {
            kerf::run::spill $path "#!/bin/sh\n[dict get $stand_ins $command]\n"
            file attributes $path -permissions 0755
            continue
        }
        file link -symbolic $path [real_command $command]
    }
    return $folder
}

# Run the check alone with PATH set to one folder
proc check_packages {folder} {
    puts "   running bin/install-packages --check with PATH=[file tail $folder]"
    set status 0
    if {[catch {exec env PATH=$folder bash [file join $::root bin install-packages] --check 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

test packages-present {every command and import present passes} -body {
    check_packages [command_folder present]
} -result {0 {install-packages: every system package is present}}

test packages-no-gnuplot {a missing gnuplot names gnuplot-nox} -body {
    check_packages [command_folder no-gnuplot gnuplot]
} -result {1 {install-packages: missing gnuplot-nox}}

test packages-no-tkinter {a python3 that cannot import tkinter names python3-tk} -body {
    set stand_in {case "$*" in *tkinter*) echo "ModuleNotFoundError: No module named 'tkinter'" >&2; exit 1;; esac
exec python3.real "$@"}
    set folder [command_folder no-tkinter {} [dict create python3 [string map [list python3.real [real_command python3]] $stand_in]]]
    check_packages $folder
} -result {1 {install-packages: missing python3-tk}}

test packages-no-tcllib {a tclsh without tcllib names tcllib} -body {
    set folder [command_folder no-tcllib {} [dict create tclsh {cat > /dev/null; exit 1}]]
    check_packages $folder
} -result {1 {install-packages: missing tcllib}}

cleanupTests

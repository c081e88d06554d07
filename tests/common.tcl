# Test setup
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error body}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kerf::sizes
package require kerf::run

# Kit root, with the Makefile default when PDK_ROOT is unset
proc kit_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {}} {
        return $::env(PDK_ROOT)
    }
    if {![regexp -line {^PDK_ROOT \?= (\S+)$} [slurp [file join $::root Makefile]] -> path]} {
        error "PDK_ROOT is unset and the Makefile gives no default"
    }
    return $path
}

# Path of a hand-written case
proc case {name} {
    return [file join $::root tests cases $name]
}

# Make an empty scratch directory under build/
proc scratch {name} {
    set directory [file join $::root build tests $name-[pid]]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run bin/kerf, giving exit status, stdout and stderr
proc run_kerf {args} {
    set channel [file tempfile errors_path]
    close $channel
    set status 0
    set command [list [info nameofexecutable] [file join $::root bin kerf] {*}$args]
    if {[catch {exec {*}$command 2> $errors_path} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $errors_path
            return -options $options $output
        }
        set status [lindex $code 2]
        # Drop the note exec appends for a failed child
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set errors [slurp $errors_path]
    file delete $errors_path
    return [list $status $output $errors]
}

# Run ngspice on a deck in its own folder, on one thread
# Gives 1 and the output when ngspice exits non-zero, else 0 and the output.
proc ngspice_run {deck} {
    set folder [file dirname $deck]
    kerf::run::single_thread $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    cd $here
    return [list $failed $output]
}

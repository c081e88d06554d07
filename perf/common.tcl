# Helpers of the perf scripts
# A script sets script_name and usage before it sources this file.

proc usage {} {
    puts stderr $::usage
    exit 1
}

proc say {text} {
    puts "[clock format [clock seconds] -format %H:%M:%S] $text"
    flush stdout
}

proc fail {text} {
    puts stderr "$::script_name: $text"
    exit 1
}

# Path relative to the project root, where it lies inside it
proc relative {path} {
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# File and command helpers of the tool
lappend auto_path [file join $::root lib]
package require kerf::run
interp alias {} slurp {} kerf::run::slurp
interp alias {} spill {} kerf::run::spill
interp alias {} launch {} kerf::run::launch
interp alias {} failure_text {} kerf::run::failure_text

proc elapsed {start} {
    set seconds [expr {[clock seconds] - $start}]
    return [format "%d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

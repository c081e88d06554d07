# bin/kerf command entry
source [file join [file dirname [file normalize [info script]]] common.tcl]

test command-bad-subcommand {an unknown subcommand exits 1 with usage} -body {
    lassign [run_kerf frobnicate] status output errors
    list $status [string match "usage: kerf *" [lindex [split $errors \n] 0]] $output
} -result {1 1 {}}

test command-no-subcommand {no subcommand exits 1 with usage} -body {
    lassign [run_kerf] status output errors
    list $status [string match "usage: kerf *" $errors]
} -result {1 1}

test command-emit-no-cell {emit without a cell exits 1 with its usage} -body {
    lassign [run_kerf emit] status output errors
    list $status [string trim $errors]
} -result {1 {usage: kerf emit CELL ?-sizes FILE? ?-dir DIRECTORY?}}

test command-emit-bad-option {emit with an unknown option exits 1 with its usage} -body {
    lassign [run_kerf emit uwb_ring -colour red] status output errors
    list $status [string trim $errors]
} -result {1 {usage: kerf emit CELL ?-sizes FILE? ?-dir DIRECTORY?}}

test command-emit-reader-error {a reader error goes to stderr with exit 1} -setup {
    set directory [scratch command]
} -body {
    lassign [run_kerf emit uwb_ring -sizes [case nokit.sizes] -dir $directory] status output errors
    list $status [string match "kerf emit: sizes file *nokit.sizes: unknown kit nokit*" $errors] \
        [glob -nocomplain -directory $directory *]
} -cleanup {
    file delete -force $directory
} -result {1 1 {}}

cleanupTests

# kerf packages
package ifneeded kerf::sizes 1.0 [list source [file join $dir sizes.tcl]]
package ifneeded kerf::emit 1.0 [list source [file join $dir emit.tcl]]
package ifneeded kerf::paths 1.0 [list source [file join $dir paths.tcl]]
package ifneeded kerf::sweep 1.0 [list source [file join $dir sweep.tcl]]

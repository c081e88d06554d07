# kerf packages
package ifneeded kerf::sizes 1.0 [list source [file join $dir sizes.tcl]]
package ifneeded kerf::emit 1.0 [list source [file join $dir emit.tcl]]

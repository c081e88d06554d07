# Sizes and topology files
package require Tcl 8.6
package provide kerf::sizes 1.0

namespace eval kerf::sizes {
    variable kits {sky130A}
    variable models {
        nfet sky130_fd_pr__nfet_01v8
        pfet sky130_fd_pr__pfet_01v8
        res  sky130_fd_pr__res_high_po
        mim  sky130_fd_pr__cap_mim_m3_1
    }
    variable terminals {
        nfet {d g s b}
        pfet {d g s b}
        res  {p n b}
        mim  {c0 c1}
    }
    variable min_width 0.42
    variable min_length 0.15

    # Body widths of res_high_po, each its own kit subcircuit, and its least length
    variable resistor_widths {0.35 0p35 0.69 0p69 1.41 1p41}
    variable resistor_min_length 0.5

    # Least side of a MIM capacitor
    variable mim_min_side 2.0
}

# Read a whole file, naming it in the error when it is missing
proc kerf::sizes::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path: not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Read a file as a Tcl dict, with its comment lines dropped
proc kerf::sizes::read_dict {path what} {
    set text [read_text $path "$what file"]

    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trim $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "$what file $path: not a Tcl dict"
    }
    return $body
}

# Read a variant's topology from variants/
proc kerf::sizes::topology {path} {
    set topology [read_dict $path topology]
    foreach key {ports devices} {
        if {![dict exists $topology $key]} {
            error "topology file $path: no $key"
        }
    }
    variable models
    dict for {name device} [dict get $topology devices] {
        if {[catch {dict size $device}]} {
            error "topology file $path: device $name is not a dict"
        }
        if {![dict exists $device kind]} {
            error "topology file $path: device $name has no kind"
        }
        if {![dict exists $models [dict get $device kind]]} {
            error "topology file $path: device $name has unknown kind [dict get $device kind]"
        }
        foreach key [terminals [dict get $device kind]] {
            if {![dict exists $device $key]} {
                error "topology file $path: device $name has no $key"
            }
        }
    }
    return $topology
}

# Read a sizes file and check it against its topology
proc kerf::sizes::read {path topology} {
    variable kits
    variable min_width
    variable min_length

    set sizes [read_dict $path sizes]
    foreach key {kit variant devices} {
        if {![dict exists $sizes $key]} {
            error "sizes file $path: no $key"
        }
    }
    check_kit $path $sizes

    set devices [dict get $sizes devices]
    if {[catch {dict size $devices}]} {
        error "sizes file $path: devices is not a Tcl dict"
    }
    foreach name [dict keys [dict get $topology devices]] {
        if {![dict exists $devices $name]} {
            error "sizes file $path: device $name is missing"
        }
    }
    dict for {name size} $devices {
        if {![dict exists $topology devices $name]} {
            error "sizes file $path: device $name is not in the topology"
        }
        if {[catch {dict size $size}]} {
            error "sizes file $path: device $name is not a dict"
        }
        foreach key {w l nf} {
            if {![dict exists $size $key]} {
                error "sizes file $path: device $name has no $key"
            }
            set value [dict get $size $key]
            if {![string is double -strict $value]} {
                error "sizes file $path: device $name has $key '$value', not a number"
            }
        }
        set width [dict get $size w]
        set length [dict get $size l]
        set fingers [dict get $size nf]
        switch [dict get $topology devices $name kind] {
            res {
                check_resistor $path $name $width $length $fingers
                continue
            }
            mim {
                check_mim $path $name $width $length $fingers
                continue
            }
        }
        if {$width <= 0} {
            error "sizes file $path: device $name has width $width um, not positive"
        }
        if {$length < $min_length} {
            error "sizes file $path: device $name has length $length um, under the minimum $min_length um"
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "sizes file $path: device $name has nf $fingers, not a whole number of at least 1"
        }
        if {$width / double($fingers) < $min_width - 1e-9} {
            error "sizes file $path: device $name has finger width [expr {$width / double($fingers)}] um (w / nf), under the minimum $min_width um"
        }
    }
    return $sizes
}

# Check the kit that a sizes file names
proc kerf::sizes::check_kit {path sizes} {
    variable kits
    if {![dict exists $sizes kit]} {
        error "sizes file $path: no kit"
    }
    set kit [dict get $sizes kit]
    if {$kit ni $kits} {
        error "sizes file $path: unknown kit $kit (known kits: [join $kits {, }])"
    }
}

# Check the size of a resistor
proc kerf::sizes::check_resistor {path name width length fingers} {
    variable resistor_widths
    variable resistor_min_length
    if {[resistor_key $width] eq {}} {
        error "sizes file $path: resistor $name has width $width um, not a body width of the kit ([join [dict keys $resistor_widths] {, }] um)"
    }
    if {$length < $resistor_min_length - 1e-9} {
        error "sizes file $path: resistor $name has length $length um, under the minimum $resistor_min_length um"
    }
    if {$fingers != 1} {
        error "sizes file $path: resistor $name has nf $fingers; a resistor has one body"
    }
}

# Check the size of a MIM capacitor
proc kerf::sizes::check_mim {path name width length fingers} {
    variable mim_min_side
    foreach side [list $width $length] {
        if {$side < $mim_min_side - 1e-9} {
            error "sizes file $path: capacitor $name has a side of $side um, under the least $mim_min_side um"
        }
    }
    if {$fingers != 1} {
        error "sizes file $path: capacitor $name has nf $fingers; a capacitor has one plate"
    }
}

# Key of a resistor body width, or {} for a width the kit does not draw
proc kerf::sizes::resistor_key {width} {
    variable resistor_widths
    dict for {body key} $resistor_widths {
        if {abs($width - $body) < 1e-6} {
            return $key
        }
    }
    return {}
}

# Terminals of a device kind
proc kerf::sizes::terminals {kind} {
    variable terminals
    return [dict get $terminals $kind]
}

# Kit model of a device kind; a resistor's model follows its body width
proc kerf::sizes::model {kind {width {}}} {
    variable models
    if {$kind eq "res"} {
        set key [resistor_key $width]
        if {$key eq {}} {
            error "no res_high_po body of width '$width' um"
        }
        return [dict get $models res]_$key
    }
    return [dict get $models $kind]
}

# Check a name used in a file name
proc kerf::sizes::check_name {name what} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "$what '$name' may hold only letters, digits and _"
    }
    return $name
}

# Whether a value is a finite number
# ngspice prints an overflow as INF, which Tcl reads as a double.
proc kerf::sizes::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < 1e300}} result]} {
        return 0
    }
    return $result
}

# The sizing record that kerf size writes at the end of a sizes file
proc kerf::sizes::record {path sizes} {
    if {![dict exists $sizes sizing]} {
        error "sizes file $path: no sizing record; run kerf size again"
    }
    set record [dict get $sizes sizing]
    foreach key {scale fraction transients} {
        if {![dict exists $record $key] || ![finite [dict get $record $key]]} {
            error "sizes file $path: sizing record has no number $key"
        }
    }
    return $record
}

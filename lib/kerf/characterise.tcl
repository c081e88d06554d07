# Device characterisation
package require Tcl 8.6
package require kerf::sizes 1.0
package require kerf::corners 1.0
package require kerf::run 1.0
package provide kerf::characterise 1.0

namespace eval kerf::characterise {
    # Lengths that the block's devices use
    variable lengths {0.15 0.18}

    # One finger of this width is measured and scaled to a micron
    variable width 2.0

    # Triode drain voltage for the threshold and mobility
    variable vlin 0.05

    # Frequency of the small-signal capacitance runs
    variable frequency 1e9

    # Figures of each device, as written to the cache
    # The effective mobility mu is the one that gives the switching current
    # ieff in the square law; mu_lin is the triode one, for the record.
    variable figures {ih il idsat ieff ilin vth cg cgd cinv cd mu mu_lin}

    # Resistor bodies are measured at two lengths, which give the figures
    # per micron of length and the fixed part of the two heads
    variable resistor_lengths {1.0 4.0}
    variable resistor_figures {rlen rend clen cend}
}

# Source and drain geometry as xschem writes it for the kit's devices
proc kerf::characterise::geometry {} {
    return "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1"
}

# Deck that measures every device at one corner
# Every voltage source sits between the device's source rail and a terminal,
# so one set of commands serves the nfet (source on 0) and the pfet (source
# on the supply): each source holds |Vgs| or |Vds| and the drain current is
# minus the current of the drain source.
proc kerf::characterise::deck {corner pdk_root pdk} {
    variable resistor_lengths
    variable resistor_figures
    variable lengths
    variable width
    variable vlin
    variable frequency
    variable figures

    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set lines [list "* kerf characterisation, corner [dict get $corner name]"]
    lappend lines {*}[kerf::corners::model_lines $corner $pdk_root $pdk]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "Vsupply supply 0 $vdd"

    set names {}
    foreach kind {nfet pfet} {
        set rail [expr {$kind eq "nfet" ? "0" : "supply"}]
        set held [expr {($kind eq "nfet" ? -1 : 1) * $half}]
        set model [kerf::sizes::model $kind]
        foreach length $lengths {
            set tag [string map {. {}} "${kind}_$length"]
            lappend names $tag $kind $length

            # Drive current device
            lappend lines "Vgi_$tag $rail gi_$tag dc 0"
            lappend lines "Vdi_$tag $rail di_$tag dc 0"
            lappend lines "Xi_$tag di_$tag gi_$tag $rail $rail $model L=$length W=$width nf=1 [geometry]"

            # Gate capacitance device, drain held
            lappend lines "Vgc_$tag $rail gc_$tag dc 0 ac 1"
            lappend lines "Vdc_$tag $rail dc_$tag dc $held"
            lappend lines "Xc_$tag dc_$tag gc_$tag $rail $rail $model L=$length W=$width nf=1 [geometry]"

            # Drain capacitance device, gate off
            lappend lines "Vgd_$tag $rail gd_$tag dc 0"
            lappend lines "Vdd_$tag $rail dd_$tag dc $held ac 1"
            lappend lines "Xd_$tag dd_$tag gd_$tag $rail $rail $model L=$length W=$width nf=1 [geometry]"
        }
    }

    # Resistor pairs: one across half the supply, one with both ends driven
    foreach {body key} $kerf::sizes::resistor_widths {
        set model [kerf::sizes::model res $body]
        foreach length $resistor_lengths {
            set tag "res_${key}_[string map {. {}} $length]"
            lappend lines "Vr_$tag r_$tag 0 dc $half"
            lappend lines "X$tag r_$tag 0 0 $model L=$length mult=1"
            lappend lines "Vc_$tag c_$tag 0 dc 0 ac 1"
            lappend lines "Xc$tag c_$tag c_$tag 0 $model L=$length mult=1"
        }
    }

    # Source values are negated for the nfet: its sources run from 0 to the
    # terminal. Each figure is kept as a variable at once, because every
    # analysis starts a new plot and hides the vectors of the last one.
    lappend lines .control
    foreach {tag kind length} $names {
        set sign [expr {$kind eq "nfet" ? -1 : 1}]
        set area [expr {$width * $length}]
        set gate "@vgi_$tag\[dc\]"
        set drain "@vdi_$tag\[dc\]"
        set current "abs(i(vdi_$tag)) / $width"

        # Currents at the switching points
        foreach {figure gate_level drain_level} [list ih $vdd $half il $half $vdd idsat $vdd $vdd ilin $vdd $vlin] {
            lappend lines "alter $gate = [expr {$sign * $gate_level}]"
            lappend lines "alter $drain = [expr {$sign * $drain_level}]"
            lappend lines "op"
            lappend lines "let value = $current"
            lappend lines "set $figure = \"\$&value\""
        }
        lappend lines "let value = (\$ih + \$il) / 2"
        lappend lines "set ieff = \"\$&value\""

        # Threshold by linear extrapolation at the largest transconductance
        if {$kind eq "nfet"} {
            lappend lines "dc vgi_$tag 0 [expr {-$vdd}] -0.005"
        } else {
            lappend lines "dc vgi_$tag 0 $vdd 0.005"
        }
        lappend lines "let id = abs(i(vdi_$tag))"
        if {$kind eq "nfet"} {
            lappend lines "let vg = v(gi_$tag)"
        } else {
            lappend lines "let vg = v(supply) - v(gi_$tag)"
        }
        lappend lines "let gm = deriv(id) / deriv(vg)"
        lappend lines "let peak = vecmax(gm)"
        lappend lines "let at = 0"
        lappend lines "let index = 0"
        lappend lines "while index < length(gm)"
        lappend lines "  if gm\[index\] = peak"
        lappend lines "    let at = index"
        lappend lines "  end"
        lappend lines "  let index = index + 1"
        lappend lines "end"
        lappend lines "let value = vg\[at\] - id\[at\] / peak - $vlin / 2"
        lappend lines "set vth = \"\$&value\""

        # Gate capacitance over three gate levels, drain at mid-supply; the
        # gate-drain part is the overlap alone, taken with the channel off
        set index 0
        foreach level [list 0 $half $vdd] {
            incr index
            lappend lines "alter @vgc_$tag\[dc\] = [expr {$sign * $level}]"
            lappend lines "ac lin 1 $frequency $frequency"
            lappend lines "let value = abs(imag(i(vgc_$tag))) / (2 * pi * $frequency) / $width"
            lappend lines "set cg$index = \"\$&value\""
            if {$index == 1} {
                lappend lines "let value = abs(imag(i(vdc_$tag))) / (2 * pi * $frequency) / $width"
                lappend lines "set cgd = \"\$&value\""
            }
        }
        lappend lines "let value = (\$cg1 + \$cg2 + \$cg3) / 3"
        lappend lines "set cg = \"\$&value\""

        # Inversion capacitance per area, drain at the source
        lappend lines "alter @vdc_$tag\[dc\] = 0"
        lappend lines "ac lin 1 $frequency $frequency"
        lappend lines "let value = abs(imag(i(vgc_$tag))) / (2 * pi * $frequency) / $area"
        lappend lines "set cinv = \"\$&value\""

        # Drain capacitance with the gate off
        lappend lines "ac lin 1 $frequency $frequency"
        lappend lines "let value = abs(imag(i(vdd_$tag))) / (2 * pi * $frequency) / $width"
        lappend lines "set cd = \"\$&value\""

        # Mobilities in cm2/Vs, from the switching and the triode current
        lappend lines "let value = 2 * \$ieff * $length / (\$cinv * ($vdd - \$vth) * ($vdd - \$vth)) * 1e-8"
        lappend lines "set mu = \"\$&value\""
        lappend lines "let value = \$ilin * $length / (\$cinv * ($vdd - \$vth - $vlin / 2) * $vlin) * 1e-8"
        lappend lines "set mu_lin = \"\$&value\""

        foreach figure $figures {
            lappend lines "echo \"char $kind $length $figure \$$figure\""
        }
    }
    # Resistance and capacitance against length
    lassign $resistor_lengths short long
    set span [expr {$long - $short}]
    foreach {body key} $kerf::sizes::resistor_widths {
        foreach length $resistor_lengths index {1 2} {
            set tag "res_${key}_[string map {. {}} $length]"
            lappend lines "op"
            lappend lines "let value = $half / abs(i(vr_$tag))"
            lappend lines "set r$index = \"\$&value\""
            lappend lines "ac lin 1 $frequency $frequency"
            lappend lines "let value = abs(imag(i(vc_$tag))) / (2 * pi * $frequency)"
            lappend lines "set c$index = \"\$&value\""
        }
        lappend lines "let value = (\$r2 - \$r1) / $span"
        lappend lines "set rlen = \"\$&value\""
        lappend lines "let value = \$r1 - \$rlen * $short"
        lappend lines "set rend = \"\$&value\""
        lappend lines "let value = (\$c2 - \$c1) / $span"
        lappend lines "set clen = \"\$&value\""
        lappend lines "let value = \$c1 - \$clen * $short"
        lappend lines "set cend = \"\$&value\""
        foreach figure $resistor_figures {
            lappend lines "echo \"char res $body $figure \$$figure\""
        }
    }
    lappend lines "echo \"char done\""
    lappend lines .endc
    lappend lines .end
    return [join $lines \n]\n
}

# Units of the figures, for the cache file
proc kerf::characterise::units {} {
    return {
        ih A/um il A/um idsat A/um ieff A/um ilin A/um vth V
        cg F/um cgd F/um cinv F/um2 cd F/um mu cm2/Vs mu_lin cm2/Vs
        rlen ohm/um rend ohm clen F/um cend F
    }
}

# Read the figures that a run printed
proc kerf::characterise::parse {text} {
    variable lengths
    variable figures
    set result {}
    set done 0
    foreach line [split $text \n] {
        if {[regexp {^char done$} $line]} {
            set done 1
            continue
        }
        if {[kerf::run::ngspice_error $line]} {
            error "characterisation output has an ngspice error: '[string trim $line]'"
        }
        if {![string match "char *" $line]} continue
        if {![regexp {^char (nfet|pfet|res) ([0-9.]+) ([a-z_]+) (\S+)$} $line -> kind length figure value]} {
            error "characterisation output line '$line' is not 'char KIND LENGTH FIGURE VALUE'"
        }
        if {![kerf::sizes::finite $value]} {
            error "characterisation output: $kind $length $figure is '$value', not a number"
        }
        dict set result $kind $length $figure [expr {double($value)}]
    }
    if {!$done} {
        error "characterisation output has no end line; the run did not finish"
    }
    check $result "characterisation output"
    return $result
}

# Check that every figure of every device is there and in range
proc kerf::characterise::check {devices what} {
    variable lengths
    variable figures
    variable resistor_figures
    if {[catch {dict size $devices}]} {
        error "$what: devices is not a Tcl dict"
    }
    set bodies [dict keys $kerf::sizes::resistor_widths]
    foreach {kind keys names} [list nfet $lengths $figures pfet $lengths $figures res $bodies $resistor_figures] {
        set axis [expr {$kind eq "res" ? "W" : "L"}]
        foreach length $keys {
            foreach figure $names {
                if {![dict exists $devices $kind $length $figure]} {
                    error "$what: no $figure for $kind at $axis = $length um"
                }
                set value [dict get $devices $kind $length $figure]
                if {![kerf::sizes::finite $value]} {
                    error "$what: $kind at $axis = $length um has $figure '$value', not a number"
                }
                if {$value <= 0} {
                    error "$what: $kind at $axis = $length um has $figure $value, not positive"
                }
            }
        }
    }
}

# Text of a cache file
proc kerf::characterise::cache_text {corner devices} {
    set lines [list "# kerf characterisation of corner [dict get $corner name]" \
        "# Written by kerf characterise from one ngspice run; figures per micron of width, or of length for a resistor." \
        [list corner $corner] "devices \{"]
    dict for {kind by_length} $devices {
        lappend lines "    $kind \{"
        dict for {length values} $by_length {
            set pairs {}
            dict for {figure value} $values {
                lappend pairs $figure [format %.6g $value]
            }
            lappend lines "        $length \{$pairs\}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Whether two corner values agree, as numbers where both are numbers
proc kerf::characterise::same {first second} {
    if {[kerf::sizes::finite $first] && [kerf::sizes::finite $second]} {
        return [expr {abs($first - $second) < 1e-9}]
    }
    return [expr {$first eq $second}]
}

# Read a cache file, checking its corner against the one asked for
proc kerf::characterise::load {path {corner {}}} {
    set cache [kerf::sizes::read_dict $path "characterisation cache"]
    foreach key {corner devices} {
        if {![dict exists $cache $key]} {
            error "characterisation cache $path: no $key"
        }
    }
    check [dict get $cache devices] "characterisation cache $path"
    if {$corner ne {}} {
        foreach key {name process vdd temp} {
            if {![dict exists $cache corner $key]
                || ![same [dict get $cache corner $key] [dict get $corner $key]]} {
                error "characterisation cache $path: made for another corner or limits file (rerun kerf characterise)"
            }
        }
    }
    return $cache
}

# Characterise corners, one ngspice process each, and write their caches
proc kerf::characterise::run {corners names directory pdk_root pdk jobs} {
    set tasks {}
    foreach name $names {
        set corner [kerf::corners::get $corners $name]
        set folder [file join $directory $name]
        file mkdir $folder
        kerf::run::spill [file join $folder char.sp] [deck $corner $pdk_root $pdk]
        lappend tasks [list $name $folder [file join $folder char.sp]]
    }
    puts "kerf characterise: running [llength $tasks] corner(s): [join $names {, }]"
    flush stdout
    set statuses [kerf::run::ngspice_batch $tasks $jobs]

    set written {}
    foreach name $names {
        set folder [file join $directory $name]
        set log [file join $folder run.log]
        set failure [kerf::run::failure_text ngspice [dict get $statuses $name]]
        if {$failure ne {}} {
            error "corner $name: $failure (see $log)"
        }
        set devices [parse [kerf::run::slurp $log]]
        set path [file join $directory $name.tcl]
        kerf::run::spill $path [cache_text [kerf::corners::get $corners $name] $devices]
        lappend written $path
    }
    return $written
}

# Cached figures and supply of each named corner, for the equations
proc kerf::characterise::figures {corners names directory} {
    set chars {}
    foreach name $names {
        set corner [kerf::corners::get $corners $name]
        set path [file join $directory $name.tcl]
        if {![file exists $path]} {
            error "no characterisation at $path; run tclsh bin/kerf characterise --corner all"
        }
        set cache [load $path $corner]
        dict set chars $name [dict create char [dict get $cache devices] vdd [dict get $corner vdd]]
    }
    return $chars
}

# Delay and energy equations of the ring and its buffer
package require Tcl 8.6
package require kerf::sizes 1.0
package require kerf::run 1.0
package require kerf::paths 1.0
package provide kerf::equations 1.0

namespace eval kerf::equations {
    # Rails and static nets, which load no node
    variable static {VDD VSS EN VCTRL en_dly en_dly_b dly1 dly2}

    # Burst 1 of benches/burst.sp: EN high time and the load on OUT
    variable burst_on 2e-9
    variable burst_load 100e-15

    # Bounds of energy_pj over E_hand, which is 0.94 at tt and 0.47 or 1.89 when halved or doubled
    variable energy_band {0.7 1.3}
}

# Figure of a device kind and length from a corner's characterisation
proc kerf::equations::figure {char kind length figure} {
    set key [format %.2f $length]
    if {![dict exists $char $kind $key $figure]} {
        error "no characterised $figure for $kind at L = $length um"
    }
    return [dict get $char $kind $key $figure]
}

# Stage delay: tp = C Vdd / (2 I)
proc kerf::equations::tp {capacitance vdd current} {
    if {$current <= 0} {
        error "stage current $current A is not positive"
    }
    return [expr {$capacitance * $vdd / (2.0 * $current)}]
}

# Ring period from its stage delays: T = 6 tp, with tp the mean stage delay
proc kerf::equations::period {delays} {
    set sum 0.0
    foreach delay $delays {
        set sum [expr {$sum + $delay}]
    }
    return [expr {6.0 * $sum / [llength $delays]}]
}

# Width ratio of a stage: Wp/Wn = mu_n/mu_p, for equal lengths
# A longer PMOS keeps the same drive at the same width over length.
proc kerf::equations::width_ratio {char length_n length_p} {
    set mobility [expr {[figure $char nfet $length_n mu] / [figure $char pfet $length_p mu]}]
    return [expr {$mobility * $length_p / $length_n}]
}

# Miller-loaded input: C_in = C_gs + C_gd (1 + |A_v|)
proc kerf::equations::miller {cgs cgd gain} {
    return [expr {$cgs + $cgd * (1.0 + abs($gain))}]
}

# Miller-loaded input of one gate of a given width
proc kerf::equations::gate {char kind length width gain} {
    set cg [figure $char $kind $length cg]
    set cgd [figure $char $kind $length cgd]
    return [expr {$width * [miller [expr {$cg - $cgd}] $cgd $gain]}]
}

# Series width of a stack of equal-length devices
proc kerf::equations::series {widths} {
    set sum 0.0
    foreach width $widths {
        set sum [expr {$sum + 1.0 / $width}]
    }
    return [expr {1.0 / $sum}]
}

# Series conductance of two paths
proc kerf::equations::series_conductance {first second} {
    if {$first <= 0 || $second <= 0} {
        return 0.0
    }
    return [expr {1.0 / (1.0 / $first + 1.0 / $second)}]
}

# Width, length and kind of a sized device
proc kerf::equations::device {topology sizes name} {
    set size [dict get $sizes devices $name]
    return [list [dict get $topology devices $name kind] [dict get $size w] [dict get $size l]]
}

# Nets that an on switch joins to each ring node
# During a burst the series switches conduct, so each feedback path's inner
# net moves with the ring node on the switch's other side.
proc kerf::equations::joined {topology node} {
    set nets [list $node]
    if {![dict exists $topology feedback $node]} {
        return $nets
    }
    lassign [dict get $topology feedback $node] feedback switch_p switch_n
    foreach terminal {d s} {
        set net [dict get $topology devices $switch_p $terminal]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# Capacitance on a ring or buffer node
# Gates count C_gs + C_gd (1 + |A_v|), with the gain the swing ratio of the
# stage that the gate drives; drains and sources count their junctions and
# each end of a resistor half its body.
proc kerf::equations::node_capacitance {char topology sizes node swings feedback_on wiring} {
    variable static
    set nets [joined $topology $node]
    set total $wiring
    dict for {name spec} [dict get $topology devices] {
        lassign [device $topology $sizes $name] kind width length
        if {$kind eq "res"} {
            foreach terminal {p n} {
                if {[dict get $spec $terminal] in $nets} {
                    set total [expr {$total + [resistor_capacitance $char $width $length] / 2.0}]
                }
            }
            continue
        }
        foreach terminal {g d s} {
            set net [dict get $spec $terminal]
            if {$net in $static || $net ni $nets} continue
            if {$terminal eq "g"} {
                set gain 1.0
                set output [dict get $spec d]
                if {[dict exists $swings $output] && [dict exists $swings $net]} {
                    set gain [expr {[dict get $swings $output] / [dict get $swings $net]}]
                }
                set total [expr {$total + [gate $char $kind $length $width $gain]}]
            } else {
                set total [expr {$total + $width * [figure $char $kind $length cd]}]
            }
        }
        # An inverted feedback channel couples half its gate to each side
        if {$feedback_on && [string match fb* $name]} {
            foreach terminal {d s} {
                if {[dict get $spec $terminal] in $nets} {
                    set total [expr {$total + $width * [figure $char $kind $length cg] / 2.0}]
                }
            }
        }
    }
    return $total
}

# Resistance of a res_high_po body: R = R_end + R_len L
proc kerf::equations::resistance {char width length} {
    return [expr {[figure $char res $width rend] + [figure $char res $width rlen] * $length}]
}

# Capacitance of a res_high_po body to its substrate, both ends
proc kerf::equations::resistor_capacitance {char width length} {
    return [expr {[figure $char res $width cend] + [figure $char res $width clen] * $length}]
}

# Drive of a stage: effective currents and mid-swing conductances
proc kerf::equations::drive {char topology sizes stage vdd} {
    set up [dict get $stage up]
    lassign [device $topology $sizes $up] kind width_p length_p
    set widths {}
    foreach name [dict get $stage down] {
        lassign [device $topology $sizes $name] kind width length_n
        lappend widths $width
    }
    set width_n [series $widths]
    return [dict create \
        rise [expr {[figure $char pfet $length_p ieff] * $width_p}] \
        fall [expr {[figure $char nfet $length_n ieff] * $width_n}] \
        g_up [expr {2.0 * [figure $char pfet $length_p ih] * $width_p / $vdd}] \
        g_down [expr {2.0 * [figure $char nfet $length_n ih] * $width_n / $vdd}]]
}

# Conductance of the feedback path into a node, with VCTRL at 0 V
# A PMOS element counts 2 I_h / VDD and a resistor 1 / R; the switch counts
# both of its devices at I_eff, because it sees a moving node.
proc kerf::equations::feedback_conductance {char topology sizes node vdd} {
    if {![dict exists $topology feedback $node]} {
        return 0.0
    }
    lassign [dict get $topology feedback $node] feedback switch_p switch_n
    lassign [device $topology $sizes $feedback] kind width length
    if {$kind eq "res"} {
        set element [expr {1.0 / [resistance $char $width $length]}]
    } else {
        set element [expr {2.0 * [figure $char pfet $length ih] * $width / $vdd}]
    }
    lassign [device $topology $sizes $switch_p] kind width_p length_p
    lassign [device $topology $sizes $switch_n] kind width_n length_n
    set switch [expr {2.0 * ([figure $char pfet $length_p ieff] * $width_p
        + [figure $char nfet $length_n ieff] * $width_n) / $vdd}]
    return [series_conductance $element $switch]
}

# Resting levels of a node driven by a stage and held off each rail by a conductance
proc kerf::equations::levels {drive held vdd} {
    set low [expr {$vdd * $held / ([dict get $drive g_down] + $held)}]
    set high [expr {$vdd - $vdd * $held / ([dict get $drive g_up] + $held)}]
    return [list $low $high]
}

# Ring frequency at one end of the tuning range
# With VCTRL at the supply the feedback PMOS are off and add only their
# capacitance; a resistor path conducts at both ends. With the feedback on,
# a node has two paths: G_in from the input of its own stage and G_out to the
# output of the next stage. At its peak a node is held off the rail by G_in
# alone, by G_in / (G + G_in) of the supply, because the next node is then
# crossing mid-supply. While the node switches, its input fights it with
# G_in Vdd / 2 and the next output, which has not moved yet, helps it with
# G_out Vdd / 2. A path across buffer stage 1 acts on the ring node as a
# G_out whose far end, the faster buffer, has reached its rail at the ring's
# peak, so it holds the node off the rail as well. The end "off" turns every
# feedback path off, which the high end does for a PMOS path. Returns f in
# Hz, the stage delays and the swing of each node.
proc kerf::equations::ring {char topology sizes vdd end {wiring 0.0}} {
    if {$end ni {low high off}} {
        error "tuning end '$end' is neither low, high nor off"
    }
    set stages [dict get $topology stages]
    set buffer [dict get $topology buffer]

    # Paths into and out of each node
    set paths {}
    foreach node [list {*}[dict keys $stages] {*}[dict keys $buffer]] {
        set g_in 0.0
        if {[feedback_on $topology $node $end]} {
            set g_in [feedback_conductance $char $topology $sizes $node $vdd]
        }
        dict set paths $node [dict create in $g_in out 0.0 across 0.0]
    }
    dict for {node stage} $stages {
        dict set paths [dict get $stage in] out [dict get $paths $node in]
    }
    dict for {node stage} $buffer {
        set input [dict get $stage in]
        if {[dict exists $stages $input]} {
            dict set paths $input across [dict get $paths $node in]
        }
    }

    # Resting levels of each node
    set levels {}
    set swings {}
    dict for {node stage} $stages {
        set drive [drive $char $topology $sizes $stage $vdd]
        set held [expr {[dict get $paths $node in] + [dict get $paths $node across]}]
        dict set levels $node [levels $drive $held $vdd]
        lassign [dict get $levels $node] low high
        dict set swings $node [expr {$high - $low}]
    }
    dict for {node stage} $buffer {
        set drive [drive $char $topology $sizes $stage $vdd]
        lassign [levels $drive [dict get $paths $node in] $vdd] low high
        dict set swings $node [expr {$high - $low}]
    }

    # Delays of each stage
    set feedback_on [expr {$end eq "low"}]
    set delays {}
    set capacitances {}
    dict for {node stage} $stages {
        set drive [drive $char $topology $sizes $stage $vdd]
        set capacitance [node_capacitance $char $topology $sizes $node $swings $feedback_on $wiring]
        lassign [dict get $levels $node] low high
        set fight [expr {([dict get $paths $node in] - [dict get $paths $node out]) * $vdd / 2.0}]
        set fall [expr {[dict get $drive fall] - $fight}]
        set rise [expr {[dict get $drive rise] - $fight}]
        if {$fall <= 0 || $rise <= 0 || $high <= $vdd / 2.0 || $low >= $vdd / 2.0} {
            return [dict create f 0.0 period Inf delays {} swings $swings capacitances {} stopped 1]
        }
        set fall_delay [tp $capacitance [expr {2.0 * ($high - $vdd / 2.0)}] $fall]
        set rise_delay [tp $capacitance [expr {2.0 * ($vdd / 2.0 - $low)}] $rise]
        lappend delays [expr {($fall_delay + $rise_delay) / 2.0}]
        dict set capacitances $node $capacitance
    }
    set period [period $delays]
    return [dict create f [expr {1.0 / $period}] period $period delays $delays \
        swings $swings capacitances $capacitances stopped 0]
}

# Whether the feedback path into a node conducts at one end of the tuning range
# A PMOS element with its gate on VCTRL is off at the high end; a resistor
# conducts at both.
proc kerf::equations::feedback_on {topology node end} {
    if {$end eq "off" || ![dict exists $topology feedback $node]} {
        return 0
    }
    set element [lindex [dict get $topology feedback $node] 0]
    if {[dict get $topology devices $element kind] eq "res"} {
        return 1
    }
    return [expr {$end eq "low"}]
}

# Whether a net of the block moves every ring cycle
proc kerf::equations::switching {net} {
    variable static
    set quiet [lmap name [list {*}$static 0] {string tolower $name}]
    return [expr {[string tolower $net] ni $quiet}]
}

# Check that a figure is a finite positive number
proc kerf::equations::positive {value what} {
    if {![kerf::sizes::finite $value]} {
        error "$what '$value' is not a number"
    }
    if {$value <= 0} {
        error "$what $value is not positive"
    }
    return [expr {double($value)}]
}

# Sum of the extracted capacitors with a terminal on a switching net
# A capacitor between two switching nets counts once. Errors begin with the
# label.
proc kerf::equations::wiring_capacitance {text label} {
    set lines [kerf::paths::joined_lines $text $label]
    set total 0.0
    set count 0
    foreach entry $lines {
        lassign $entry number line
        if {[string tolower [string index $line 0]] ne "c"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4 || ![kerf::sizes::finite [lindex $words 3]]} {
            error "$label line $number: unparsed capacitor '$line'"
        }
        lassign $words name first second value
        if {$value <= 0} {
            error "$label line $number: capacitor $name has value $value, not positive"
        }
        if {[switching [kerf::paths::net $first]] || [switching [kerf::paths::net $second]]} {
            set total [expr {$total + $value}]
            incr count
        }
    }
    if {!$count} {
        error "$label: no capacitor on a switching net"
    }
    return $total
}

# Gate and junction capacitance of the devices on switching nets
# Every gate on such a net counts cg and every drain or source cd, per
# micron of width, from the characterisation; a resistor end counts with
# the junctions.
proc kerf::equations::device_capacitance {char topology sizes} {
    set gates 0.0
    set junctions 0.0
    dict for {name spec} [dict get $topology devices] {
        lassign [device $topology $sizes $name] kind width length
        if {$kind eq "res"} {
            foreach terminal {p n} {
                if {[switching [dict get $spec $terminal]]} {
                    set junctions [expr {$junctions + [resistor_capacitance $char $width $length] / 2.0}]
                }
            }
            continue
        }
        foreach terminal {g d s} {
            if {![switching [dict get $spec $terminal]]} continue
            if {$terminal eq "g"} {
                set gates [expr {$gates + $width * [figure $char $kind $length cg]}]
            } else {
                set junctions [expr {$junctions + $width * [figure $char $kind $length cd]}]
            }
        }
    }
    return [list $gates $junctions]
}

# Parts of the capacitance switched every ring cycle, in farads
proc kerf::equations::switched_capacitance {text topology sizes char load {label netlist}} {
    set load [positive $load "load capacitance"]
    set wiring [wiring_capacitance $text $label]
    lassign [device_capacitance $char $topology $sizes] gates junctions
    set total [positive [expr {$load + $wiring + $gates + $junctions}] "switched capacitance"]
    return [dict create load $load wiring $wiring gates $gates junctions $junctions total $total]
}

# Hand energy of a burst: E = C VDD^2 cycles, with cycles = t_on / T
proc kerf::equations::burst_energy {capacitance vdd period on_time} {
    set capacitance [positive $capacitance "switched capacitance"]
    set vdd [positive $vdd "supply"]
    set period [positive $period "period"]
    set on_time [positive $on_time "burst length"]
    set cycles [expr {$on_time / $period}]
    return [dict create cycles $cycles energy [expr {$capacitance * $vdd * $vdd * $cycles}]]
}

# Period and burst energy of each tuning end in a burst bench log
# Gives the ends by their VCTRL, with the period in seconds and the energy
# in joules, and the end that draws more, whose energy must be the log's
# energy_pj. On equal energies the end printed first is taken, as the bench
# does.
proc kerf::equations::parse_burst_log {text {label log}} {
    set ends [dict create]
    set order {}
    set total {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[kerf::run::ngspice_error $line]} {
            error "$label line $number: ngspice error '$line'"
        }
        if {[regexp {^period not found at vctrl (\S+) V} $line -> end]} {
            error "$label line $number: the ring gave no period at vctrl $end V, so its cycles are not known"
        }
        if {![regexp {^(period|energy|energy_pj)\M} $line -> word]} continue

        # Take the total of the bench
        if {$word eq "energy_pj"} {
            if {![regexp {^energy_pj = (\S+)$} $line -> value]} {
                error "$label line $number: unparsed line '$line'"
            }
            if {$total ne {}} {
                error "$label line $number: a second energy_pj line"
            }
            set total [expr {[positive $value "$label line $number: energy_pj"] * 1e-12}]
            continue
        }

        # Take a figure of one end
        if {$word eq "period"} {
            set pattern {^period (\S+) ps at vctrl (\S+) V$}
            set figure period
        } else {
            set pattern {^energy (\S+) pJ in burst 1 at vctrl (\S+) V$}
            set figure energy
        }
        if {![regexp $pattern $line -> value end]} {
            error "$label line $number: unparsed line '$line'"
        }
        if {![kerf::sizes::finite $end]} {
            error "$label line $number: vctrl '$end' is not a number"
        }
        set value [positive $value "$label line $number: $figure"]
        if {[dict exists $ends $end $figure]} {
            error "$label line $number: a second $figure line at vctrl $end V"
        }
        dict set ends $end $figure [expr {$value * 1e-12}]
        if {$end ni $order} {
            lappend order $end
        }
    }

    # Pick the end that draws more
    if {$total eq {}} {
        error "$label: no energy_pj line"
    }
    set picked {}
    foreach end $order {
        foreach figure {period energy} {
            if {![dict exists $ends $end $figure]} {
                error "$label: no $figure line at vctrl $end V"
            }
        }
        if {$picked eq {} || [dict get $ends $end energy] > [dict get $ends $picked energy]} {
            set picked $end
        }
    }
    if {$picked eq {}} {
        error "$label: no energy lines"
    }
    set energy [dict get $ends $picked energy]
    if {abs($total - $energy) > 1e-6 * $energy} {
        error [format "%s: energy_pj %g is not the larger burst energy, %g pJ at vctrl %s V" \
            $label [expr {$total * 1e12}] [expr {$energy * 1e12}] $picked]
    }
    return [dict create ends $ends end $picked period [dict get $ends $picked period] energy $energy]
}

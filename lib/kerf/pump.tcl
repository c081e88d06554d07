# Charge pump equations and sizing
package require Tcl 8.6
package require kerf::sizes 1.0
package require kerf::equations 1.0
package require kerf::corners 1.0
package require kerf::bench 1.0
package require kerf::run 1.0
package require kerf::size 1.0
package provide kerf::pump 1.0

namespace eval kerf::pump {
    # Calibration pulse width
    # One calibration pulse lasts as long as one EN burst of the block's
    # benches, 2 ns, so a pulse and a burst share one timing generator.
    variable width 2e-9

    # Aims, as a share of each row's limit
    variable share 0.5

    # Least hold capacitance
    # The plan puts the feedback gates' 4 to 8 fC a burst onto a 1 pF hold
    # node; less would let the ring's own kick come near a step.
    variable c_least 1e-12

    # Largest share of the aimed step that the inner nodes' charge may take
    variable tail_most 0.5

    # Time from the end of a pulse to the reading of its step
    # The pump bench reads each step 0.9 ns after its pulse falls.
    variable read_delay 0.9e-9

    # Hold levels, as offsets from the rails: 0.3 V, VDD/2, VDD - 0.3 V
    variable edge 0.3

    # Accepted step, as a share of its aim
    variable band {0.9 1.1}

    # Secant steps of the bias resistor, and the binding corners
    variable steps 3
    variable step_corner ff
    variable leak_corner ff
    variable leak_temp 85

    # Fixed figure names of the step and leakage decks
    variable step_figures {up_low up_middle up_high down_low down_middle down_high}
    variable leak_figures {leak_low leak_middle leak_high}
}

# MIM capacitance per area and edge growth of the kit at a cap corner
# The combined library writes sw_cap_mim_ca = {NOMINAL+corner_factor*SHIFT}
# in F/um^2 and sw_cap_mim_dw likewise in m, with corner_factor 1.
proc kerf::pump::mim {pdk_root pdk cap} {
    set level [expr {$cap eq {} ? "nom" : $cap}]
    set path [file join $pdk_root $pdk libs.tech combined continuous parameters_cap_$level.spice]
    set text [kerf::sizes::read_text $path "MIM parameters"]
    return [mim_parse $text $path]
}

proc kerf::pump::mim_parse {text where} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set figures {}
    foreach {key name} {ca sw_cap_mim_ca dw sw_cap_mim_dw} {
        if {![regexp "$name = \\{($number)\\+corner_factor\\*($number)\\}" $text -> nominal shift]} {
            error "$where: no $name of the form {NOMINAL+corner_factor*SHIFT}"
        }
        dict set figures $key [expr {$nominal + $shift}]
    }
    if {[dict get $figures ca] <= 0} {
        error "$where: sw_cap_mim_ca is not positive"
    }
    # Edge growth in um
    dict set figures dw [expr {[dict get $figures dw] * 1e6}]
    return $figures
}

# Capacitance of a square MIM capacitor: C = ca (side + dw)^2
proc kerf::pump::capacitance {mim side} {
    set grown [expr {$side + [dict get $mim dw]}]
    return [expr {[dict get $mim ca] * $grown * $grown}]
}

# Least side on the 0.01 um grid that reaches a capacitance
proc kerf::pump::side {mim capacitance} {
    set side [expr {sqrt($capacitance / [dict get $mim ca]) - [dict get $mim dw]}]
    set side [expr {ceil($side / 0.01 - 1e-6) * 0.01}]
    return [format %.2f [expr {max($side, $kerf::sizes::mim_min_side)}]]
}

# Step of one pulse in mV: (I t + q) / C
proc kerf::pump::step_mv {current width capacitance {charge 0.0}} {
    return [expr {($current * $width + $charge) / $capacitance * 1e3}]
}

# Source current for a step in mV
proc kerf::pump::current_for_step {step width capacitance {charge 0.0}} {
    return [expr {($step * 1e-3 * $capacitance - $charge) / $width}]
}

# Drift in mV/us of a leakage current on the hold capacitance
proc kerf::pump::droop {leakage capacitance} {
    return [expr {abs($leakage) / $capacitance * 1e-3}]
}

# Overdrive of a source in saturation from the square law
# I = mu Cox W / (2 L) Vov^2, mu in cm^2/Vs and Cox in F/um^2.
proc kerf::pump::overdrive {char kind current width length} {
    set mu [kerf::equations::figure $char $kind 0.18 mu]
    set cox [kerf::equations::figure $char $kind 0.18 cinv]
    return [expr {sqrt(2.0 * $current * $length / ($mu * 1e8 * $cox * $width))}]
}

# Charge of a source's inner node that a step reads
# The node between a source and its open switch holds the source's gate
# charge in saturation (2/3 W L Cox) and the two drains' junctions. Once the
# switch opens, the source discharges that node through its own channel
# until its overdrive is gone; in the square law the overdrive falls as
# Vov / (1 + t / tau), tau = C / gm, gm = 2 I / Vov, so by the reading the
# hold node has taken C Vov x / (1 + x), x = t / tau. The subthreshold rest
# comes later, as drift.
proc kerf::pump::tail_charge {char kind current source_w source_l switch_w} {
    variable read_delay
    set cox [kerf::equations::figure $char $kind 0.18 cinv]
    set cd [kerf::equations::figure $char $kind 0.18 cd]
    set node [expr {2.0 / 3.0 * $cox * $source_w * $source_l + $cd * ($source_w + $switch_w)}]
    set overdrive [overdrive $char $kind $current $source_w $source_l]
    set x [expr {$read_delay * 2.0 * $current / $overdrive / $node}]
    return [expr {$node * $overdrive * $x / (1.0 + $x)}]
}

# Channel charge that a switch injects as it opens: W L Cox (VDD - Vth) / 2
# With source switching it lands on the inner node, not on the hold node.
proc kerf::pump::injected_charge {char kind width length vdd} {
    set cox [kerf::equations::figure $char $kind 0.18 cinv]
    set vth [kerf::equations::figure $char $kind 0.18 vth]
    return [expr {$width * $length * $cox * ($vdd - $vth) / 2.0}]
}

# Hold capacitance and source current from the rows
# The capacitance is the largest of the floor, the leakage over the aimed
# droop and the inner nodes' charge over its share of the aimed step; the
# current then gives the aimed step with that charge. Five passes settle the
# charge, which follows the current.
proc kerf::pump::design {char topology sizes step_limit droop_limit leakage mim} {
    variable share
    variable c_least
    variable tail_most
    variable width
    set step_aim [expr {$share * $step_limit}]
    set droop_aim [expr {$share * $droop_limit}]
    set capacitance [expr {max($c_least, abs($leakage) / ($droop_aim * 1e3))}]
    set current [current_for_step $step_aim $width $capacitance]
    for {set pass 0} {$pass < 5} {incr pass} {
        set tails [tails $char $topology $sizes $current]
        set tail [tcl::mathfunc::max {*}[dict values $tails]]
        set capacitance [expr {max($capacitance, $tail / ($tail_most * $step_aim * 1e-3))}]
        set current [current_for_step $step_aim $width $capacitance $tail]
    }
    set side [side $mim $capacitance]
    set capacitance [capacitance $mim $side]
    set current [current_for_step $step_aim $width $capacitance $tail]
    return [dict create capacitance $capacitance side $side current $current tails $tails \
        step_aim $step_aim droop_aim $droop_aim]
}

# Inner-node charge of the up and down sources at a current
proc kerf::pump::tails {char topology sizes current} {
    set roles [dict get $topology roles]
    set tails {}
    foreach {way kind} {up pfet down nfet} {
        set source [dict get $sizes devices [dict get $roles ${way}_source]]
        set switch [dict get $sizes devices [dict get $roles ${way}_switch]]
        dict set tails $way [tail_charge $char $kind $current [dict get $source w] \
            [dict get $source l] [dict get $switch w]]
    }
    return $tails
}

# Bias resistance for a reference current: (VDD - Vgs) / (ratio I)
proc kerf::pump::bias_resistance {vdd gate current ratio} {
    set resistance [expr {($vdd - $gate) / ($ratio * $current)}]
    if {$resistance <= 0} {
        error "the reference gate at $gate V leaves no drop for the bias resistor at VDD $vdd V"
    }
    return $resistance
}

# Largest of the up and down steps, and which it is
# Equal steps name up.
proc kerf::pump::largest {up down} {
    if {abs($down) > abs($up)} {
        return [list [expr {abs($down)}] down]
    }
    return [list [expr {abs($up)}] up]
}

# Whether a figure meets a row's most
proc kerf::pump::met {figure most} {
    return [expr {$figure <= $most}]
}

# Figures of a step or leakage run
# An ngspice error line, a figure not printed or one that is not a number
# ends the reading with the run named.
proc kerf::pump::read_log {text names where} {
    foreach line [split $text \n] {
        if {[kerf::run::ngspice_error $line]} {
            error "$where: ngspice: [string trim $line]"
        }
    }
    return [kerf::bench::require $text $names $where]
}

# Hold levels of a corner: 0.3 V, VDD/2 and VDD - 0.3 V
proc kerf::pump::levels {vdd} {
    variable edge
    return [list $edge [expr {$vdd / 2.0}] [expr {$vdd - $edge}]]
}

# Deck of the up and down steps at the three hold levels, EN low
# The same pulses as the pump bench, read at the same times; each step is
# printed with its sign, up as the rise and down as the fall of the node.
proc kerf::pump::step_deck {corner pdk_root pdk ring} {
    variable width
    set vdd [dict get $corner vdd]
    set lines [list "* kerf pump steps, corner [dict get $corner name]" \
        {*}[kerf::bench::corner_lines $corner $pdk_root $pdk] \
        ".include pump.spice" ".include $ring" \
        ".param h=0.9 width=[format %g $width] edge=50p" \
        "Vdd vdd 0 {vdd}" "Vss vss 0 0" "Ven en 0 0" \
        "Vup up 0 pwl(0 0 10n 0 {10n+edge} {vdd} {10n+width} {vdd} {10n+width+edge} 0)" \
        "Vdn dn 0 pwl(0 0 20n 0 {20n+edge} {vdd} {20n+width} {vdd} {20n+width+edge} 0)" \
        "Xpump vdd vss up dn vctrl charge_pump" \
        "Xring vdd vss en vctrl out uwb_ring" \
        "Cload out 0 100f" \
        "Vh level 0 {h}" \
        "Shold vctrl level preset 0 preset_switch" \
        "Vpreset preset 0 pwl(0 1 80p 1 100p 0)" \
        ".model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15" \
        ".control"]
    foreach level [levels $vdd] name {low middle high} {
        lappend lines "alterparam h = [format %.4g $level]" "reset" "tran 10p 23n 0 100p" \
            "meas tran before_up find v(vctrl) at=9.9n" \
            "meas tran after_up find v(vctrl) at=12.9n" \
            "meas tran before_dn find v(vctrl) at=19.9n" \
            "meas tran after_dn find v(vctrl) at=22.9n" \
            "let up_$name = (after_up - before_up) * 1000" \
            "let down_$name = (before_dn - after_dn) * 1000" \
            "echo \"up_$name = \$&up_$name\"" \
            "echo \"down_$name = \$&down_$name\"" \
            "destroy all"
    }
    lappend lines "echo \"steps done\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Largest up and down steps of a step run, in mV
# A step of the wrong sense or of no size at any level is an error.
proc kerf::pump::steps {figures where} {
    set largest {}
    foreach way {up down} {
        set most 0.0
        foreach name {low middle high} {
            set value [dict get $figures ${way}_$name]
            if {$value <= 0} {
                error "$where: the $way step at the $name level is [format %.4g $value] mV, not a [expr {$way eq "up" ? "rise" : "fall"}] of the hold node"
            }
            set most [expr {max($most, $value)}]
        }
        lappend largest $most
    }
    return $largest
}

# Deck of the hold-node leakage, the reference gate and the source currents
# The hold node is forced at each level with both inputs idle, and the
# current of its source is the leakage of the pump and the ring's pin. The
# reference gate is read in the sized pump's own bias branch; then each
# input is held on in turn with the hold node at VDD/2, and the current
# into the node is the source's, up positive and down positive.
proc kerf::pump::leak_deck {corner pdk_root pdk ring temp} {
    set vdd [dict get $corner vdd]
    set lines [list "* kerf pump leakage and bias, corner [dict get $corner name], $temp C" \
        {*}[kerf::bench::corner_lines $corner $pdk_root $pdk $temp] \
        ".include pump.spice" ".include $ring" \
        "Vdd vdd 0 {vdd}" "Vss vss 0 0" "Ven en 0 0" "Vup up 0 0" "Vdn dn 0 0" \
        "Vh vctrl 0 0.9" \
        "Xpump vdd vss up dn vctrl charge_pump" \
        "Xring vdd vss en vctrl out uwb_ring" \
        ".control"]
    foreach level [levels $vdd] name {leak_low leak_middle leak_high} {
        lappend lines "alter vh dc = [format %.4g $level]" "op" \
            "let $name = i(vh)" "echo \"$name = \$&$name\""
    }
    lappend lines "let nbias = v(xpump.nbias)" "echo \"nbias = \$&nbias\"" \
        "alter vh dc = [format %.4g [expr {$vdd / 2.0}]]" \
        "alter vup dc = $vdd" "op" "let current_up = i(vh)" "echo \"current_up = \$&current_up\"" \
        "alter vup dc = 0" "alter vdn dc = $vdd" "op" "let current_down = -i(vh)" \
        "echo \"current_down = \$&current_down\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Most of a [[spec]] row of a limits file
proc kerf::pump::row_max {path row} {
    foreach table [kerf::corners::tables $path spec] {
        if {![dict exists $table name] || [dict get $table name] ne $row} continue
        if {![dict exists $table max]} {
            error "limits file $path: row $row has no max"
        }
        set value [dict get $table max]
        if {![kerf::sizes::finite $value] || $value <= 0} {
            error "limits file $path: row $row has max '$value', not a positive number"
        }
        return $value
    }
    error "limits file $path: no row $row"
}

# Sizes of the pump from its bias resistor and hold side
# Fixed devices keep their sizes, each reference copy is ratio times its
# device with one finger a copy, the resistor is {body length} and the hold
# capacitor a square.
proc kerf::pump::assemble {topology variant resistor side} {
    set ratio [dict get $topology ratio]
    set roles [dict get $topology roles]
    set devices {}
    dict for {name spec} [dict get $topology devices] {
        set kind [dict get $spec kind]
        if {$kind eq "res"} {
            lassign $resistor body length
            set length [expr {ceil($length / 0.01 - 1e-6) * 0.01}]
            dict set devices $name [list w $body l [format %.2f $length] nf 1]
        } elseif {$kind eq "mim"} {
            dict set devices $name [list w $side l $side nf 1]
        } elseif {[dict exists $topology fixed $name]} {
            set fixed [dict get $topology fixed $name]
            dict set devices $name [list w [dict get $fixed w] l [dict get $topology lengths $name] nf [dict get $fixed nf]]
        } elseif {[dict exists $roles copies $name]} {
            set original [dict get $topology fixed [dict get $roles copies $name]]
            set width [format %.6g [expr {$ratio * [dict get $original w]}]]
            dict set devices $name [list w $width l [dict get $topology lengths $name] nf [expr {$ratio * [dict get $original nf]}]]
        } else {
            error "topology: no fixed size or copy sets device $name"
        }
    }
    return [dict create kit sky130A variant $variant devices $devices]
}

# Bias resistor for a source current, as {body length}
proc kerf::pump::resistor {char vdd gate current ratio} {
    return [kerf::size::resistor_geometry $char [bias_resistance $vdd $gate $current $ratio]]
}

# Run the leakage and bias decks, then read them
# Returns the reference gate at the step corner, the worst leakage at the
# leakage corner, and the up and down source currents at the step corner.
proc kerf::pump::dc_figures {folder topology sizes corners ring pdk_root pdk jobs} {
    variable step_corner
    variable leak_corner
    variable leak_temp
    variable leak_figures
    file delete -force $folder
    set tasks {}
    foreach {key corner temp} [list bias $step_corner {} leak $leak_corner $leak_temp] {
        set run [file join $folder $key]
        file mkdir $run
        set setup [kerf::corners::get $corners $corner]
        if {$temp eq {}} {
            set temp [dict get $setup temp]
        }
        kerf::run::spill [file join $run pump.spice] [kerf::size::subckt charge_pump $topology $sizes]
        kerf::run::spill [file join $run leak.sp] [leak_deck $setup $pdk_root $pdk $ring $temp]
        lappend tasks [list $key $run [file join $run leak.sp]]
    }
    set logs [kerf::run::logs $tasks $jobs]
    set bias [read_log [dict get $logs bias] {nbias current_up current_down} "bias run at $step_corner"]
    set leak [read_log [dict get $logs leak] $leak_figures "leakage run at $leak_corner $leak_temp C"]
    return [list [dict get $bias nbias] [worst_leak $leak] [dict get $bias current_up] [dict get $bias current_down]]
}

# Largest leakage of the three levels, by size
proc kerf::pump::worst_leak {figures} {
    set worst 0.0
    dict for {name value} $figures {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Run the step deck at the step corner and read the largest step
proc kerf::pump::run_steps {folder topology sizes corners ring pdk_root pdk} {
    variable step_corner
    variable step_figures
    file delete -force $folder
    file mkdir $folder
    kerf::run::spill [file join $folder pump.spice] [kerf::size::subckt charge_pump $topology $sizes]
    kerf::run::spill [file join $folder steps.sp] \
        [step_deck [kerf::corners::get $corners $step_corner] $pdk_root $pdk $ring]
    set logs [kerf::run::logs [list [list steps $folder [file join $folder steps.sp]]] 1]
    set where "step run at $step_corner"
    return [steps [read_log [dict get $logs steps] $step_figures $where] $where]
}

# Size the pump: equations, one DC run a corner, then the bias resistor refined
# say is called with each line of progress. Returns the sizes and the record.
proc kerf::pump::size {topology variant corners chars limits_path ring pdk_root pdk work jobs refine say} {
    variable width
    variable step_corner
    variable leak_corner
    variable leak_temp
    variable steps
    variable band
    set step_limit [row_max $limits_path pump_step]
    set droop_limit [row_max $limits_path hold_droop]
    set ratio [dict get $topology ratio]
    set char [dict get $chars $step_corner char]
    set setup [kerf::corners::get $corners $step_corner]
    set vdd [dict get $setup vdd]
    set cap [expr {[dict exists $setup cap] ? [dict get $setup cap] : {}}]
    set mim [mim $pdk_root $pdk $cap]
    {*}$say [format "pulse %.1f ns; step aim %.2f mV and droop aim %.2f mV/us at %s, half the rows' limits" \
        [expr {$width * 1e9}] [expr {$step_limit / 2.0}] [expr {$droop_limit / 2.0}] $step_corner]

    # Equations with a first resistor from the threshold
    set vth [kerf::equations::figure $char nfet 0.18 vth]
    set sizes [assemble $topology $variant [list 0.35 100.0] 22.0]
    set plan [design $char $topology $sizes $step_limit $droop_limit 0.0 $mim]
    set first [resistor $char $vdd [expr {$vth + 0.2}] [dict get $plan current] $ratio]
    set sizes [assemble $topology $variant $first [dict get $plan side]]

    # Reference gate and leakage of that pump
    lassign [dc_figures [file join $work dc] $topology $sizes $corners $ring $pdk_root $pdk $jobs] gate leakage up down
    {*}$say [format "reference gate %.3f V at %s; worst hold leakage %.3g A at %s %d C, %.4f mV/us on 1 pF" \
        $gate $step_corner $leakage $leak_corner $leak_temp [droop $leakage 1e-12]]
    set plan [design $char $topology $sizes $step_limit $droop_limit $leakage $mim]
    set resistance [bias_resistance $vdd $gate [dict get $plan current] $ratio]
    set sizes [assemble $topology $variant [kerf::size::resistor_geometry $char $resistance] [dict get $plan side]]
    set charge [dict get $plan tails]

    # Source currents and leakage of the sized pump
    lassign [dc_figures [file join $work dc] $topology $sizes $corners $ring $pdk_root $pdk $jobs] gate leakage up down
    {*}$say [format "sized pump: up source %.3f uA, down source %.3f uA at %s against I %.3f uA; worst hold leakage %.3g A at %s %d C" \
        [expr {$up * 1e6}] [expr {$down * 1e6}] $step_corner [expr {[dict get $plan current] * 1e6}] \
        $leakage $leak_corner $leak_temp]
    {*}$say [format "equations give C %.3f pF (side %s um), I %.3f uA, R %.1f kohm; inner-node charge up %.2f fC, down %.2f fC" \
        [expr {[dict get $plan capacitance] * 1e12}] [dict get $plan side] [expr {[dict get $plan current] * 1e6}] \
        [expr {$resistance / 1e3}] [expr {[dict get $charge up] * 1e15}] [expr {[dict get $charge down] * 1e15}]]
    foreach {role kind} {up_switch pfet down_switch nfet} {
        set device [dict get $sizes devices [dict get $topology roles $role]]
        {*}$say [format "%s injects %.2f fC on its inner node as it opens" [dict get $topology roles $role] \
            [expr {[injected_charge $char $kind [dict get $device w] [dict get $device l] $vdd] * 1e15}]]
    }
    set predicted [step_mv [dict get $plan current] $width [dict get $plan capacitance] \
        [tcl::mathfunc::max {*}[dict values $charge]]]
    {*}$say [format "equations predict step %.2f mV at %s, droop %.4f mV/us at %s %d C" $predicted $step_corner \
        [droop $leakage [dict get $plan capacitance]] $leak_corner $leak_temp]

    # Refinement of the bias resistor against the largest step
    set aim [dict get $plan step_aim]
    set origin $resistance
    set measured {}
    set errors {}
    set runs 0
    if {$refine} {
        set value $resistance
        while {$runs < $steps} {
            set sizes [assemble $topology $variant [kerf::size::resistor_geometry $char $value] [dict get $plan side]]
            incr runs
            lassign [run_steps [file join $work step$runs] $topology $sizes $corners $ring $pdk_root $pdk] up down
            lassign [largest $up $down] step which
            {*}$say [format "step run %d: R %.1f kohm, up %.3f mV, down %.3f mV, largest %.3f mV (%s)" \
                $runs [expr {$value / 1e3}] $up $down $step $which]
            lappend measured [list $value $step]
            if {$step >= [lindex $band 0] * $aim && $step <= [lindex $band 1] * $aim} break
            # The step falls as R rises: slope -step / R
            lassign [kerf::size::next_value $measured $aim [expr {-$step / $value}] $origin] next how error
            if {$error ne {}} {
                lappend errors $error
            }
            if {$next eq {}} break
            set value $next
        }
        # Measured point nearest the aim
        set best {}
        foreach point $measured {
            if {$best eq {} || abs([lindex $point 1] - $aim) < abs([lindex $best 1] - $aim)} {
                set best $point
            }
        }
        lassign $best resistance step
        set sizes [assemble $topology $variant [kerf::size::resistor_geometry $char $resistance] [dict get $plan side]]
    } else {
        set step $predicted
    }
    if {![met $step $step_limit]} {
        lappend errors [format "the largest step at %s, %.3f mV, misses the pump_step row's %s mV" $step_corner $step $step_limit]
    }
    set drift [droop $leakage [dict get $plan capacitance]]
    if {![met $drift $droop_limit]} {
        lappend errors [format "the leakage drifts the hold node %.4f mV/us at %s %d C, over the hold_droop row's %s mV/us" $drift $leak_corner $leak_temp $droop_limit]
    }
    set record [dict create pulse_ns [format %.1f [expr {$width * 1e9}]] \
        capacitance_pf [format %.4f [expr {[dict get $plan capacitance] * 1e12}]] \
        resistance_kohm [format %.2f [expr {$resistance / 1e3}]] \
        step_mv [format %.3f $step] corner $step_corner transients [expr {3 * $runs}]]
    return [dict create sizes $sizes record $record errors $errors runs $runs]
}

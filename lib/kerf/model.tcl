# Verilog-A model of the block: fit, compile and compare
package require Tcl 8.6
package require kerf::sizes
package require kerf::size
package require kerf::run
package require kerf::bench
package require kerf::equations
package provide kerf::model 1.0

namespace eval kerf::model {
    # Agreement with the extracted block, at each point of the model bench
    # f0 and the first crossing are the issue's; the swing, energy and off
    # current bounds are the tool's own.
    variable tolerances {
        f0 {3 % "f0"}
        out {5 % "OUT swing"}
        first {20 ps "first crossing"}
        energy {5 % "burst energy"}
        off {5 % "off current"}
    }
    variable figures {f0 out first energy off}
    variable units {f0 GHz out V first ps energy pJ off nA}

    # Core current of the two calibration runs, A
    variable trial_current 1e-3
}

# Number of a log line, or an error that names the line
proc kerf::model::number {value label} {
    if {![kerf::sizes::finite $value]} {
        error "$label: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Text of a signoff run log at tt, or an error that names the bench
proc kerf::model::run_log {report bench} {
    set path [file join $report spec $bench tt run.log]
    if {![file readable $path]} {
        error "no $bench run at tt: $path not found; run signoff run signoff/uwb_ring.toml first"
    }
    set text [kerf::run::slurp $path]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[kerf::run::ngspice_error $line]} {
            error "$bench run $path line $number: ngspice error '[string trim $line]'"
        }
    }
    return $text
}

# Figures of the extracted block from signoff's tune, burst and off runs at tt
# The result holds vdd, f0 and out (tables against VCTRL, Hz and V), first
# and energy (tables at the burst bench's two ends, s and J), and off (A).
proc kerf::model::read_runs {report} {
    # Tune: f0 and the OUT swing at every point
    set text [run_log $report tune]
    if {![regexp -line {^supply (\S+) V, } $text -> vdd]} {
        error "tune run: no supply line"
    }
    set vdd [number $vdd "tune run supply"]
    set f0 {}
    set out {}
    foreach row [kerf::size::tune_rows $text] {
        lassign $row vctrl frequency vpp swing
        if {$frequency <= 0} {
            error "tune run: the ring is stopped at vctrl $vctrl V, which the model can't follow"
        }
        lappend f0 $vctrl [expr {$frequency * 1e9}]
        lappend out $vctrl $swing
    }

    # Burst: energy and the first fall of burst 1 at each end
    set text [run_log $report burst]
    set ends [dict get [kerf::equations::parse_burst_log $text "burst run"] ends]
    set falls {}
    foreach line [split $text \n] {
        if {[regexp {^burst 1 at vctrl (\S+) V: out \S+ V before enable, first fall (\S+) ps$} $line -> vctrl delay]} {
            dict set falls [number $vctrl "burst run line '$line'"] [number $delay "burst run line '$line'"]
        }
    }
    set first {}
    set energy {}
    foreach end [lsort -real [dict keys $ends]] {
        set key [expr {double($end)}]
        if {![dict exists $falls $key]} {
            error "burst run: no first fall of burst 1 at vctrl $end V"
        }
        lappend first $end [expr {[dict get $falls $key] * 1e-12}]
        lappend energy $end [dict get $ends $end energy]
    }
    if {[llength $first] < 4} {
        error "burst run: burst 1 at [expr {[llength $first] / 2}] control voltages, not both ends"
    }

    # Off: the highest supply current with EN low
    set text [run_log $report off]
    if {![regexp -line {^supply_na = (\S+)$} $text -> off]} {
        error "off run: no supply_na line"
    }
    set off [expr {[number $off "off run supply_na"] * 1e-9}]
    if {$off <= 0} {
        error "off run: supply_na [expr {$off * 1e9}] is not positive"
    }
    return [dict create vdd $vdd f0 $f0 out $out first $first energy $energy off $off]
}

# Value of a table {x y x y ...} at x, held at the ends, linear between
proc kerf::model::lookup {table x} {
    set points [llength $table]
    if {$points < 2 || $points % 2} {
        error "table '$table' is not x y pairs"
    }
    lassign $table x0 y0
    if {$x <= $x0} {
        return $y0
    }
    foreach {x1 y1} [lrange $table 2 end] {
        if {$x1 <= $x0} {
            error "table '$table' does not rise in x"
        }
        if {$x <= $x1} {
            return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    return $y0
}

# Verilog-A analog function of a table, the same interpolation as lookup
proc kerf::model::va_function {name table comment} {
    set lines [list "    // $comment" "    analog function real $name;" \
        "        input v;" "        real v;" "        begin"]
    lassign $table x0 y0
    lappend lines [format "            if (v <= %.6g) %s = %.6g;" $x0 $name $y0]
    foreach {x1 y1} [lrange $table 2 end] {
        lappend lines [format "            else if (v <= %.6g) %s = %.6g + (v - %.6g) * (%.6g - %.6g) / (%.6g - %.6g);" \
            $x1 $name $y0 $x0 $y1 $y0 $x1 $x0]
        set x0 $x1
        set y0 $y1
    }
    lappend lines [format "            else %s = %.6g;" $name $y0] "        end" "    endfunction"
    return [join $lines \n]
}

# Text of the table file that views/uwb_ring.va includes
proc kerf::model::fit_text {runs core source} {
    set lines [list \
        "// uwb_ring model tables" \
        "// Generated by kerf model (lib/kerf/model.tcl); run it again rather than" \
        "// editing this file. The tables come from $source." \
        "// The core current is the burst energy less what the model's OUT draws" \
        "// into 100 fF, from two calibration runs of benches/model.sp on the model." \
        [format "    parameter real fit_vdd = %.6g;" [dict get $runs vdd]] \
        [va_function fit_f0 [dict get $runs f0] "f0 (Hz) against VCTRL (V), at the tune run's points"] \
        [va_function fit_swing [dict get $runs out] "OUT peak-to-peak swing (V) into 100 fF against VCTRL (V)"] \
        [va_function fit_first [dict get $runs first] "enable edge to the first fall of OUT (s) against f0 (Hz), burst 1"] \
        [va_function fit_core $core "supply current while enabled, apart from OUT's (A), against f0 (Hz)"]]
    set off [dict get $runs off]
    lappend lines [va_function fit_off [list 0 $off] "supply current with EN low (A), the off run's highest"]
    return "[join $lines \n]\n"
}

# Compile a Verilog-A file with openvaf, or fail with its message
proc kerf::model::compile {va osdi} {
    if {[auto_execok openvaf] eq {}} {
        error "openvaf is not on PATH"
    }
    if {![file readable $va]} {
        error "model $va: not found"
    }
    file mkdir [file dirname $osdi]
    file delete -force $osdi
    # openvaf colours its messages whenever TERM names a terminal
    if {[catch {exec openvaf $va -o $osdi 2>@1} message]} {
        regsub -all {\x1b\[[0-9;]*m} $message {} message
        error "openvaf failed on $va: [string trim $message]"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }
    return $osdi
}

# Run folder of the model bench, on the model (dut is the wrapper) or a netlist
proc kerf::model::prepare {folder body corner pdk_root pdk dut osdi} {
    file delete -force $folder
    file mkdir $folder
    kerf::run::spill [file join $folder dut.spice] $dut
    file copy $osdi [file join $folder uwb_ring.osdi]
    set deck [file join $folder run.sp]
    kerf::run::spill $deck [kerf::bench::deck $body $corner $pdk_root $pdk dut.spice]
    return $deck
}

# Figures of a model bench log: vctrl -> {f0 out first energy off}, in the
# bench's units (GHz, V, ps, pJ, nA)
proc kerf::model::parse_bench {text label} {
    variable figures
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[kerf::run::ngspice_error $line]} {
            error "$label line $number: ngspice error '[string trim $line]'"
        }
        if {![string match "model vctrl *" $line]} continue
        set pattern {^model vctrl (\S+) V f0 (\S+) GHz out (\S+) V first (\S+) ps energy (\S+) pJ off (\S+) nA$}
        if {![regexp $pattern $line -> vctrl f0 out first energy off]} {
            error "$label line $number: unparsed line '$line'"
        }
        set vctrl [number $vctrl "$label line $number"]
        set values {}
        foreach name $figures value [list $f0 $out $first $energy $off] {
            set value [number $value "$label line $number, $name"]
            if {$value <= 0} {
                error "$label line $number: $name $value is not positive"
            }
            dict set values $name $value
        }
        lappend points $vctrl $values
    }
    if {[llength $points] != 6} {
        error "$label: [expr {[llength $points] / 2}] model lines, not the bench's three"
    }
    return $points
}

# Errors of the model against the block at each point, in the tolerance's unit
# Both are parse_bench results; the points must be the same.
proc kerf::model::errors {model block} {
    variable tolerances
    if {[llength $model] != [llength $block]} {
        error "model and block runs have different points"
    }
    set result {}
    foreach {vctrl values} $model {other reference} $block {
        if {abs($vctrl - $other) > 1e-9} {
            error "model point at vctrl $vctrl V against block point at $other V"
        }
        set row {}
        dict for {name tolerance} $tolerances {
            set ours [dict get $values $name]
            set theirs [dict get $reference $name]
            if {[lindex $tolerance 1] eq "%"} {
                dict set row $name [expr {($ours - $theirs) / $theirs * 100.0}]
            } else {
                dict set row $name [expr {$ours - $theirs}]
            }
        }
        lappend result $vctrl $row
    }
    return $result
}

# Rows outside their tolerance, {vctrl name error} each
proc kerf::model::misses {errors} {
    variable tolerances
    set misses {}
    foreach {vctrl row} $errors {
        dict for {name error} $row {
            if {abs($error) > [lindex [dict get $tolerances $name] 0]} {
                lappend misses [list $vctrl $name $error]
            }
        }
    }
    return $misses
}

# Largest error of each figure over the points, with its point
proc kerf::model::worst {errors} {
    set worst {}
    foreach {vctrl row} $errors {
        dict for {name error} $row {
            if {![dict exists $worst $name] || abs($error) > abs([lindex [dict get $worst $name] 1])} {
                dict set worst $name [list $vctrl $error]
            }
        }
    }
    return $worst
}

# Agreement table in markdown
proc kerf::model::table {model block errors} {
    variable tolerances
    variable units
    set lines [list "| VCTRL (V) | figure | model | extracted | error | tolerance |" "|---|---|---|---|---|---|"]
    foreach {vctrl values} $model {other reference} $block {vctrl_again row} $errors {
        dict for {name tolerance} $tolerances {
            lassign $tolerance bound unit
            set error [dict get $row $name]
            set shown [expr {$unit eq "%" ? [format "%+.2f%%" $error] : [format "%+.1f %s" $error $unit]}]
            lappend lines [format "| %s | %s (%s) | %.6g | %.6g | %s | %s %s |" [format %.6g $vctrl] \
                [lindex $tolerance 2] [dict get $units $name] [dict get $values $name] \
                [dict get $reference $name] $shown $bound $unit]
        }
    }
    return [join $lines \n]
}

# First fall and burst energy against f0 rather than VCTRL
# Both follow the ring's speed, which flattens above mid-supply; against VCTRL
# a line between the ends missed the extracted first fall at VDD/2 by 6.6 ps.
proc kerf::model::on_f0 {runs} {
    foreach name {first energy} {
        set table {}
        foreach {vctrl value} [dict get $runs $name] {
            lappend table [list [lookup [dict get $runs f0] $vctrl] $value]
        }
        set flat {}
        foreach pair [lsort -real -index 0 $table] {
            lappend flat {*}$pair
        }
        dict set runs $name $flat
    }
    return $runs
}

# Table of one value at the x points of another table
proc kerf::model::constant {table value} {
    set result {}
    foreach {x y} $table {
        lappend result $x $value
    }
    return $result
}

# Core current at each burst end from the two calibration runs
# The model's energy is linear in its core current, so the runs at no core
# current and at the trial current give the current that meets the block's.
proc kerf::model::core {runs zero unit} {
    variable trial_current
    set result {}
    foreach {f energy} [dict get $runs energy] {
        set point {}
        foreach {vctrl values} $zero {vctrl_unit values_unit} $unit {
            if {abs([lookup [dict get $runs f0] $vctrl] - $f) <= 1e-6 * $f} {
                set point [list [dict get $values energy] [dict get $values_unit energy]]
                break
            }
        }
        if {$point eq {}} {
            error [format "no calibration point at the burst end of f0 %.5f GHz" [expr {$f / 1e9}]]
        }
        lassign $point e0 e1
        if {$e1 <= $e0} {
            error "calibration: the trial current added no energy ($e0 to $e1 pJ)"
        }
        set current [expr {$trial_current * ($energy * 1e12 - $e0) / ($e1 - $e0)}]
        if {$current <= 0} {
            error [format "calibration: OUT alone takes %.4f pJ, more than the block's %.4f pJ" $e0 [expr {$energy * 1e12}]]
        }
        lappend result $f $current
    }
    return $result
}

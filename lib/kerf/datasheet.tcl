# Datasheets of the variants
package require Tcl 8.6
package require csv
package require kerf::sizes 1.0
package require kerf::corners 1.0
package require kerf::run 1.0
package require kerf::bench 1.0
package require kerf::size 1.0
package require kerf::trend 1.0
package provide kerf::datasheet 1.0

namespace eval kerf::datasheet {
    # Corners of the plots, those of them that a run selects
    variable plot_corners {tt ss ff}

    # Resistor factors of the plots of a resistor variant, over the sized R
    variable resistor_factors {0.5 1 2 4}

    # Plot size in pixels
    variable plot_size {560 330}
}

# Rows of the specification that the datasheet runs, from a limits file
# A row on cell uwb_ring whose figure comes from the tune, burst or off
# bench is run at its own corners, or at every corner, and at the
# temperature of its "at" table. Other rows are listed with the reason they
# are not run here.
proc kerf::datasheet::rows {limits_path} {
    set corners [kerf::corners::read $limits_path]
    set run {}
    set skipped {}
    foreach row [kerf::corners::tables $limits_path spec] {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "limits file $limits_path: a spec row has no name or no figure"
        }
        set name [dict get $row name]
        set limit_text "no limit"
        foreach {key word} {min "at least" max "at most"} {
            if {[dict exists $row $key]} {
                set limit_text [string trim "$word [dict get $row $key] [expr {[dict exists $row unit] ? [dict get $row unit] : {}}]"]
            }
        }
        if {![dict exists $row cell] || [dict get $row cell] ne "uwb_ring"} {
            set reason "a row of the layout"
            if {[dict exists $row cell]} {
                set reason "a row of cell [dict get $row cell]"
            }
            dict set skipped $name [dict create reason $reason limit $limit_text]
            continue
        }
        if {![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure]} {
            error "limits file $limits_path: row $name has figure '[dict get $row figure]', not BENCH.FIGURE"
        }
        if {[dict exists $row samples]} {
            dict set skipped $name [dict create reason "a Monte Carlo row of [dict get $row samples] samples, run by signoff on the extracted block" limit $limit_text]
            continue
        }
        if {![dict exists $kerf::bench::figures $bench]} {
            dict set skipped $name [dict create reason "its bench, $bench, is not one that the datasheet runs" limit $limit_text]
            continue
        }
        if {$figure ni [dict get $kerf::bench::figures $bench]} {
            error "limits file $limits_path: row $name has figure $figure, which bench $bench does not print"
        }
        set sense {}
        foreach key {min max} {
            if {[dict exists $row $key]} {
                set sense $key
                set limit [dict get $row $key]
            }
        }
        if {$sense eq {}} {
            dict set skipped $name [dict create reason "the specification sets no limit" limit $limit_text]
            continue
        }
        if {![kerf::sizes::finite $limit]} {
            error "limits file $limits_path: row $name has $sense '$limit', not a number"
        }
        set row_corners [dict keys $corners]
        if {[dict exists $row corners]} {
            set row_corners [regexp -all -inline {[A-Za-z]\w*} [dict get $row corners]]
            foreach corner $row_corners {
                kerf::corners::get $corners $corner
            }
        }
        set temp {}
        if {[dict exists $row at]} {
            if {![regexp {^\{\s*temp\s*=\s*(-?[0-9.]+)\s*\}$} [dict get $row at] -> temp]} {
                error "limits file $limits_path: row $name has at '[dict get $row at]', not {temp = T}"
            }
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : {}}]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        dict set run $name [dict create bench $bench figure $figure sense $sense limit $limit \
            unit $unit corners $row_corners temp $temp stretch $stretch about $about]
    }
    if {![dict size $run]} {
        error "limits file $limits_path: no row that the datasheet runs"
    }
    return [list $run $skipped]
}

# Name of a run: its bench and corner, and a temperature other than the corner's
proc kerf::datasheet::run_name {bench corner temp} {
    if {$temp eq {}} {
        return "$bench $corner"
    }
    return "$bench $corner ${temp}C"
}

# Runs that the rows need, each once: name to bench, corner and temperature
# The tune bench also runs at every plot corner, for the plots.
proc kerf::datasheet::runs {rows plot_corners} {
    set runs {}
    dict for {name row} $rows {
        foreach corner [dict get $row corners] {
            set key [run_name [dict get $row bench] $corner [dict get $row temp]]
            dict set runs $key [dict create bench [dict get $row bench] corner $corner temp [dict get $row temp]]
        }
    }
    foreach corner $plot_corners {
        dict set runs [run_name tune $corner {}] [dict create bench tune corner $corner temp {}]
    }
    return $runs
}

# Folder name of a run
proc kerf::datasheet::folder_name {key} {
    return [string map {{ } _} $key]
}

# Figures of one run's log
# The tune bench prints no f0 figures when the ring stops at every point,
# and then each of them reads as 0 GHz. A burst run's start figures not found
# read as infinite. Any other missing figure is an error.
proc kerf::datasheet::figures {bench text where} {
    set names [dict get $kerf::bench::figures $bench]
    set found [kerf::bench::read $bench $text $where]
    if {$bench eq "tune" && ![dict exists $found f0_max_ghz]} {
        set points [points $text $where]
        if {[llength $points] && [llength [lsearch -all -index 1 $points stopped]] == [llength $points]} {
            foreach name {f0_max_ghz f0_min_ghz tuning_ratio} {
                dict set found $name 0.0
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$where: no $name in the run's output"
        }
    }
    return $found
}

# Tune bench points of a log: VCTRL, f0 in GHz or "stopped", Vpp and OUT swing
proc kerf::datasheet::points {text where} {
    set points {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "point vctrl *" $line]} continue
        if {[regexp {^point vctrl (\S+) V f0 (\S+) GHz vpp (\S+) V out (\S+) V$} $line -> vctrl f0 vpp out]} {
        } elseif {[regexp {^point vctrl (\S+) V stopped vpp (\S+) V out (\S+) V$} $line -> vctrl vpp out]} {
            set f0 stopped
        } else {
            error "$where: point line '$line' is not parsed"
        }
        foreach value [list $vctrl $vpp $out] {
            if {![kerf::sizes::finite $value]} {
                error "$where: point line '$line' holds '$value', not a number"
            }
        }
        if {$f0 ne "stopped" && ![kerf::sizes::finite $f0]} {
            error "$where: point line '$line' holds f0 '$f0', not a number"
        }
        lappend points [list $vctrl $f0 $vpp $out]
    }
    return $points
}

# Tune points of a log as the plots take them: VCTRL, f0 in GHz or "stopped", and Vpp
proc kerf::datasheet::plot_points {text where} {
    return [lmap point [points $text $where] {lrange $point 0 2}]
}

# Margin of a figure against its limit, as a fraction of the limit
# A lower limit is met at or above it and an upper one at or below it; the
# margin is positive when the row is met.
proc kerf::datasheet::margin {sense limit value} {
    switch $sense {
        min {return [expr {(double($value) - $limit) / abs(double($limit))}]}
        max {return [expr {(double($limit) - $value) / abs(double($limit))}]}
    }
    error "unknown sense $sense"
}

# Every row's figure, margin and worst corner
# results maps each run name to its figures. The worst corner of a row is
# the one with the least margin. A row with a limit of its own at a corner,
# under its key limits (kerf::check::scale), is judged there against it.
proc kerf::datasheet::judge {rows results} {
    set judged {}
    dict for {name row} $rows {
        set entries {}
        set worst {}
        foreach corner [dict get $row corners] {
            set key [run_name [dict get $row bench] $corner [dict get $row temp]]
            if {![dict exists $results $key [dict get $row figure]]} {
                error "row $name: no [dict get $row figure] from run $key"
            }
            set value [dict get $results $key [dict get $row figure]]
            set limit [dict get $row limit]
            if {[dict exists $row limits $corner]} {
                set limit [dict get $row limits $corner]
            }
            set margin [margin [dict get $row sense] $limit $value]
            set entry [dict create corner $corner value $value margin $margin limit $limit]
            lappend entries $entry
            if {$worst eq {} || $margin < [dict get $worst margin]} {
                set worst $entry
            }
        }
        dict set judged $name [dict create entries $entries worst $worst]
    }
    return $judged
}

# Resistor factors of the plots, by run name, for a variant with resistors
proc kerf::datasheet::resistor_runs {plot_corners} {
    variable resistor_factors
    set runs {}
    foreach corner $plot_corners {
        foreach factor $resistor_factors {
            dict set runs "rsweep $corner $factor" [dict create corner $corner factor $factor]
        }
    }
    return $runs
}

# Whether a netlist holds a high-poly resistor
proc kerf::datasheet::has_resistors {text} {
    return [regexp -nocase -line "^\\s*x\\S*\\s.*\\m$kerf::trend::resistor_model" $text]
}

# Corner files of every run and sweep, in folder corners/ of the work folder
proc kerf::datasheet::write_corners {runs sweeps corners work pdk_root pdk} {
    set folder [file join $work corners]
    file mkdir $folder
    foreach run [concat [dict values $runs] [dict values $sweeps]] {
        set temp [expr {[dict exists $run temp] ? [dict get $run temp] : {}}]
        set corner [kerf::corners::get $corners [dict get $run corner]]
        kerf::run::spill [file join $folder [corner_file [dict get $run corner] $temp].spice] \
            [corner_text $corner $temp $pdk_root $pdk]
    }
    return $folder
}

# Netlists of the resistor sweep, in folder scaled/ of the work folder
proc kerf::datasheet::write_scaled {cells work} {
    variable resistor_factors
    set folder [file join $work scaled]
    file mkdir $folder
    foreach factor $resistor_factors {
        kerf::run::spill [file join $folder r$factor.spice] [kerf::trend::scale $cells $factor]
    }
    return $folder
}

# Plain ngspice decks of every run, as tasks for kerf::run::logs
# cells is the variant's netlist with its subcircuit named uwb_ring. Each
# deck is the CACE template's text without its data file: the corner file,
# the netlist, then the bench from benches/.
proc kerf::datasheet::plain_tasks {runs sweeps cells benches work} {
    set corners_path [file join $work corners]
    set tasks {}
    set folder [file join $work plain]
    dict for {key run} $runs {
        set directory [file join $folder [folder_name $key]]
        file mkdir $directory
        kerf::run::spill [file join $directory cells.spice] $cells
        set body [kerf::bench::body $benches [dict get $run bench]]
        set include [file join $corners_path [corner_file [dict get $run corner] [dict get $run temp]].spice]
        kerf::run::spill [file join $directory run.sp] \
            "* kerf datasheet, $key\n.include $include\n.include cells.spice\n$body"
        lappend tasks [list $key $directory [file join $directory run.sp]]
    }
    dict for {key sweep} $sweeps {
        set directory [file join $folder [folder_name $key]]
        file mkdir $directory
        set include [file join $corners_path [corner_file [dict get $sweep corner] {}].spice]
        kerf::run::spill [file join $directory run.sp] \
            "[sweep_text $include [file join $work scaled r[dict get $sweep factor].spice]]\n.end\n"
        lappend tasks [list $key $directory [file join $directory run.sp]]
    }
    return $tasks
}

# Results of the plain runs from their logs
# The result holds the figures of each bench run, the tune points of the
# plot corners and the resistor sweep points, each point as x, f0 in GHz or
# "stopped", and Vpp.
proc kerf::datasheet::plain_results {runs sweeps logs plot_corners} {
    set figures {}
    set plots {}
    dict for {key run} $runs {
        set text [dict get $logs $key]
        dict set figures $key [figures [dict get $run bench] $text $key]
        if {[dict get $run bench] eq "tune" && [dict get $run temp] eq {} && [dict get $run corner] in $plot_corners} {
            dict set plots vctrl [dict get $run corner] [plot_points $text $key]
        }
    }
    dict for {key sweep} $sweeps {
        if {[catch {kerf::size::parse_points [dict get $logs $key] {low}} parsed]} {
            error "$key: $parsed"
        }
        set f0 [dict get $parsed low f0]
        set f0 [expr {$f0 > 0 ? $f0 / 1e9 : "stopped"}]
        set corner [dict get $sweep corner]
        set points [expr {[dict exists $plots resistor $corner] ? [dict get $plots resistor $corner] : {}}]
        dict set plots resistor $corner [linsert $points end [list [dict get $sweep factor] $f0 [dict get $parsed low vpp]]]
    }
    return [dict create figures $figures plots $plots]
}

# Extracted figures of the block from a signoff run's spec/values.csv
# The result maps each row to its figures by corner, with a temperature
# other than the corner's as "ff 85C", and a Monte Carlo row's where text as
# signoff writes it.
proc kerf::datasheet::extracted {path} {
    set text [kerf::sizes::read_text $path "sign-off values"]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "sign-off values $path: the first line is not row,where,value,unit,netlist"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "sign-off values $path: line '$line' has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$netlist ne "layout"} continue
        if {![kerf::sizes::finite $value]} {
            error "sign-off values $path: row $row at $where has value '$value', not a number"
        }
        if {[regexp {^(\w+) temp=(-?[0-9.]+)$} $where -> corner temp]} {
            set where "$corner ${temp}C"
        }
        dict set values $row $where $value
    }
    if {![dict size $values]} {
        error "sign-off values $path: no figure of the extracted block"
    }
    return $values
}

# Gnuplot script of one figure against x at each plot corner
# Points where the ring stopped are left out of the line. A factor axis is
# drawn on a log scale of base 2. limit holds the row's name, limit and unit,
# drawn as a dashed line; extracted holds points of the extracted block by
# corner, drawn unjoined in the colour of their corner's schematic line.
proc kerf::datasheet::plot_script {file xlabel ylabel series column {logx 0} {limit {}} {extracted {}}} {
    variable plot_size
    lassign $plot_size width height
    set lines [list "set terminal pngcairo noenhanced size $width,$height font \"DejaVu Sans,9\"" \
        "set output \"$file\"" "set xlabel \"$xlabel\"" "set ylabel \"$ylabel\"" \
        "set grid" "set key outside right top"]

    # Pad the y range, since a limit on a tic mark would lie on the frame
    lappend lines "set offsets 0, 0, graph 0.05, graph 0.05"
    if {$logx} {
        lappend lines "set logscale x 2"
    }
    set plots {}
    set data {}
    set colours {}
    set colour 0
    dict for {corner points} $series {
        dict set colours $corner [incr colour]
        lappend plots "\"-\" using 1:2 with linespoints linecolor $colour title \"$corner\""
        lappend data {*}[plot_data $points $column] e
    }
    dict for {corner points} $extracted {
        if {![dict exists $colours $corner]} {
            error "extracted points at $corner, which has no schematic line"
        }
        lappend plots "\"-\" using 1:2 with points linecolor [dict get $colours $corner] pointtype 7 title \"$corner extracted\""
        lappend data {*}[plot_data $points $column] e
    }
    if {$limit ne {}} {
        lassign $limit name value unit
        if {![kerf::sizes::finite $value]} {
            error "limit of $name is '$value', not a number"
        }
        lappend plots "$value with lines linecolor rgb \"#c00000\" dashtype 2 title \"$name, [string trim "$value $unit"]\""
    }
    lappend lines "plot [join $plots {, }]" {*}$data
    return [join $lines \n]\n
}

# PNG plot drawn by gnuplot from plot_script's arguments
proc kerf::datasheet::plot {path args} {
    if {[auto_execok gnuplot] eq {}} {
        error "gnuplot is not on PATH (Debian package gnuplot-nox); it draws the datasheet plots"
    }
    set script [file rootname $path].gp
    kerf::run::spill $script [plot_script [file tail $path] {*}$args]
    set here [pwd]
    cd [file dirname $path]
    set failed [catch {exec gnuplot [file tail $script] 2>@1} message]
    cd $here
    file delete $script
    if {$failed} {
        error "gnuplot failed on $path: $message"
    }
}

# Data lines of one series, in x order, without the stopped points
proc kerf::datasheet::plot_data {points column} {
    set data {}
    foreach point [lsort -real -index 0 $points] {
        set value [lindex $point $column]
        if {$value eq "stopped"} continue
        lappend data "[lindex $point 0] $value"
    }
    return $data
}

# Tune points of the extracted block at each plot corner, from a signoff run
# Each comes from that corner's tune log under spec/tune/, as VCTRL, f0 in
# GHz or "stopped", and Vpp.
proc kerf::datasheet::extracted_points {report corners} {
    set result {}
    foreach corner $corners {
        set path [file join $report spec tune $corner run.log]
        set points [plot_points [kerf::sizes::read_text $path "sign-off tune log"] $path]
        if {![llength $points]} {
            error "sign-off tune log $path: no point lines"
        }
        dict set result $corner $points
    }
    return $result
}

# A figure with its unit
proc kerf::datasheet::shown {value unit} {
    if {$value eq {}} {
        return "not run"
    }
    if {[string is double -strict $value] && abs($value) == Inf} {
        return "not found"
    }
    return [string trim "[format %.4g $value] $unit"]
}

# A margin in percent, or none where the figure was not found
proc kerf::datasheet::margin_text {margin} {
    if {abs($margin) == Inf} {
        return none
    }
    return [format %+.1f%% [expr {$margin * 100}]]
}

# A limit with its sense
proc kerf::datasheet::limit_text {row} {
    set word [expr {[dict get $row sense] eq "min" ? "at least" : "at most"}]
    return [string trim "$word [dict get $row limit] [dict get $row unit]"]
}

# Where a row runs, as a corner with any temperature of its own
proc kerf::datasheet::where {row corner} {
    if {[dict get $row temp] eq {}} {
        return $corner
    }
    return "$corner [dict get $row temp]C"
}

# Text of a datasheet page
# record is the sizing record of the variant's sizes file. how holds engine
# (cace or plain), its words for the run and, for the plain decks, the
# reason. extracted holds signoff's figures of the block, or nothing for a
# variant that is not laid out.
proc kerf::datasheet::page {variant how record rows skipped judged plots extracted} {
    set lines [list "# $variant datasheet" "" \
        "Generated by `kerf datasheet $variant` (lib/kerf/datasheet.tcl), which `make datasheets` runs; do not edit." \
        "The run: [dict get $how run]." ""]
    if {[dict get $how engine] eq "plain"} {
        lappend lines "These figures come from the plain ngspice fallback, not from CACE: [dict get $how reason]." ""
    }
    lappend lines \
        [format "`kerf size` sized %s at a ring width scale of %s um and a feedback fraction of %s, in %d transients." \
            $variant [dict get $record scale] [dict get $record fraction] [dict get $record transients]] \
        "Every figure below is of the schematic netlist of designs/$variant.sizes (build/netlist/$variant.spice, from `make netlist`)," \
        "with the benches under benches/, 100 fF on OUT, at the corners of the limits file. You read the margin against the" \
        "specification's own limit, as a fraction of it; it is positive where the row is met. A schematic figure is not a" \
        "sign-off: the layout adds about 20% of f0 at ss (the block's guide, \"Measured on the first block\")." "" \
        "## Rows" "" \
        "| row | corner | figure | limit | margin | met |" "|---|---|---|---|---|---|"
    dict for {name row} $rows {
        foreach entry [dict get $judged $name entries] {
            set margin [dict get $entry margin]
            lappend lines [format "| %s | %s | %s | %s | %s | %s |" $name [where $row [dict get $entry corner]] \
                [shown [dict get $entry value] [dict get $row unit]] [limit_text $row] [margin_text $margin] \
                [expr {$margin >= 0 ? "yes" : "no"}]]
        }
    }
    lappend lines "" "## Worst corner of each row" "" "| row | worst corner | figure | margin |" "|---|---|---|---|"
    dict for {name row} $rows {
        set worst [dict get $judged $name worst]
        lappend lines [format "| %s | %s | %s | %s |" $name [where $row [dict get $worst corner]] \
            [shown [dict get $worst value] [dict get $row unit]] [margin_text [dict get $worst margin]]]
    }
    if {[dict size $skipped]} {
        lappend lines "" "Rows not run here:" ""
        dict for {name entry} $skipped {
            lappend lines "- $name: [dict get $entry reason]."
        }
    }
    if {[dict size $extracted]} {
        lappend lines "" "## Extracted block" "" \
            "$variant is the winner, laid out as the uwb_ring block. Beside each schematic figure stands the figure of" \
            "the RC-extracted layout from the last `signoff run signoff/uwb_ring.toml` (build/signoff/uwb_ring/spec/values.csv)," \
            "which is the signed-off one." "" \
            "| row | corner | schematic | extracted | limit | met, extracted |" "|---|---|---|---|---|---|"
        dict for {name row} $rows {
            foreach entry [dict get $judged $name entries] {
                set key [where $row [dict get $entry corner]]
                if {![dict exists $extracted $name $key]} {
                    error "sign-off values: no extracted $name at $key"
                }
                set value [dict get $extracted $name $key]
                lappend lines [format "| %s | %s | %s | %s | %s | %s |" $name $key \
                    [shown [dict get $entry value] [dict get $row unit]] [shown $value [dict get $row unit]] \
                    [limit_text $row] [expr {[margin [dict get $row sense] [dict get $row limit] $value] >= 0 ? "yes" : "no"}]]
            }
        }
        dict for {name entry} $skipped {
            if {![dict exists $extracted $name]} continue
            dict for {key value} [dict get $extracted $name] {
                lappend lines [format "| %s | %s | not run | %.4g | %s | |" $name $key $value [dict get $entry limit]]
            }
        }

        # Rows of the wiring bench, each under its specification row's limit
        set wiring {}
        dict for {name row} $rows {
            if {[dict exists $extracted ${name}_wiring]} {
                dict for {key value} [dict get $extracted ${name}_wiring] {
                    lappend wiring [format "| %s | %s | %s | %s | %s |" $name $key [shown $value [dict get $row unit]] \
                        [limit_text $row] [expr {[margin [dict get $row sense] [dict get $row limit] $value] >= 0 ? "yes" : "no"}]]
                }
            }
        }
        if {[llength $wiring]} {
            lappend lines "" "### On each corner's own wiring" "" \
                "signoff extracts the wiring once, at nominal R and C, for every corner. The rows above therefore hold the" \
                "ss corner on nominal wiring. The wiring bench of the same run ran the tune and burst benches on the project's" \
                "extraction at the style of each corner's res and cap (hrhc at ss, lrlc at ff, nominal at the others):" "" \
                "| row | corner | extracted, corner's wiring | limit | met |" "|---|---|---|---|---|" {*}$wiring
        }
    }
    lappend lines "" "## Plots" ""
    foreach {file caption} $plots {
        lappend lines "!\[$caption\]($file)" "" "$caption." ""
    }
    return [join $lines \n]
}

# CACE characterisation file
# CACE 2.13 takes only xschem testbenches as templates, so each bench deck
# is wrapped whole in one text block of a schematic. The deck's figure lines
# also set a variable each, and one line at the end writes them to the data
# file that CACE reads, in the order of kerf::bench::figures.
namespace eval kerf::datasheet {
    variable cace_version 2.13.0
}

# Parameters of the characterisation file: rows of one bench, corners and temperature
# A parameter of one row takes the row's name, a parameter of several rows
# the bench's name.
proc kerf::datasheet::parameters {rows} {
    set groups {}
    dict for {name row} $rows {
        set key [list [dict get $row bench] [dict get $row corners] [dict get $row temp]]
        dict lappend groups $key $name
    }
    set result {}
    dict for {key names} $groups {
        lassign $key bench corners temp
        set parameter [expr {[llength $names] == 1 ? [lindex $names 0] : $bench}]
        dict set result $parameter [dict create bench $bench corners $corners temp $temp rows $names]
    }
    return $result
}

# Corner file name of a corner at a temperature
proc kerf::datasheet::corner_file {corner temp} {
    if {$temp eq {}} {
        return $corner
    }
    return ${corner}_${temp}c
}

# Text of one corner file: model lines, seed, temperature and supply
proc kerf::datasheet::corner_text {corner temp pdk_root pdk} {
    set shown [expr {$temp eq {} ? [dict get $corner temp] : $temp}]
    set lines [list "* corner [dict get $corner name], [dict get $corner vdd] V, $shown C; written by kerf datasheet" \
        {*}[kerf::bench::corner_lines $corner $pdk_root $pdk $temp]]
    return [join $lines \n]\n
}

# Value that a figure's variable starts with in a CACE template
# A figure that the bench leaves out keeps it: 0 for a stopped ring's f0,
# inf for a first crossing not found.
proc kerf::datasheet::unfound_value {bench name} {
    if {[dict exists $kerf::bench::unfound $bench $name]} {
        return [string tolower [dict get $kerf::bench::unfound $bench $name]]
    }
    return 0
}

# CACE template deck of a bench, from its text under benches/
proc kerf::datasheet::template_deck {bench body corners_path} {
    set names [dict get $kerf::bench::figures $bench]
    set lines [list "* CACE template of the $bench bench, written by kerf datasheet from benches/$bench.sp" \
        ".include $corners_path/CACE{corner}.spice" ".include CACE{DUT_path}"]
    set placed 0
    set found {}
    set data "CACE{simpath}/CACE{filename}_CACE{N}.data"
    foreach line [lrange [split [string trimright $body \n] \n] 1 end] {
        set trimmed [string trim $line]
        if {[string tolower $trimmed] eq ".end"} continue
        if {[regexp {^[Xx]dut\s.*\muwb_ring$} $trimmed]} {
            regsub {\muwb_ring$} $line CACE{DUT_name} line
            incr placed
        }
        if {[string tolower $trimmed] eq ".control"} {
            lappend lines $line {*}[lmap name $names {string cat "set kerf_$name = " [unfound_value $bench $name]}]
            continue
        }
        if {[string tolower $trimmed] eq ".endc"} {
            lappend lines "* Figures to the data file of CACE" \
                "echo [join [lmap name $names {string cat \$kerf_ $name}]] > $data"
        }
        lappend lines $line
        if {[regexp {^echo "(\w+) = (.+)"$} $trimmed -> name value] && $name in $names} {
            set indent [string range $line 0 [expr {[string first echo $line] - 1}]]
            lappend lines "${indent}set kerf_$name = \"$value\""
            lappend found $name
        }
    }
    if {$placed != 1} {
        error "bench $bench: $placed lines place the cell uwb_ring as Xdut, not one"
    }
    foreach name $names {
        if {$name ni $found} {
            error "bench $bench: no line echo \"$name = VALUE\""
        }
    }
    return [join $lines \n]
}

# Deck of one resistor sweep point: f0, ring Vpp and OUT swing at VCTRL 0 V
# The measures are those of kerf size's binding points, with the supply
# read from an operating point so that one text serves every corner. With a
# data path the figures also go to that file, for CACE.
proc kerf::datasheet::sweep_text {corner_include netlist_include {data {}}} {
    set lines [list "* Resistor sweep point, written by kerf datasheet" \
        ".include $corner_include" ".param vc=0" ".include $netlist_include" \
        "Vdd vdd 0 {vdd}" "Vss vss 0 0" \
        "Ven en 0 pwl(0 0 100p 0 120p {vdd})" \
        "Vc vctrl 0 {vc}" \
        "Xdut vdd vss en vctrl out uwb_ring" \
        "Cload out 0 100f" \
        ".control" \
        "op" "let supply = v(vdd)" "let middle = supply / 2" "set vmid = \"\$&middle\"" \
        {*}[kerf::size::point_lines low]]
    if {$data ne {}} {
        lappend lines "echo \$&f0 \$&vpp \$&outpp > $data"
    }
    lappend lines "echo \"points done\"" ".endc"
    return [join $lines \n]
}

# An xschem schematic that holds a whole deck in one text block
# A backslash becomes four, a double quote \\" and a brace \{ or \}, the
# way xschem writes them; CACE then finds CACE\{name\} in the file.
proc kerf::datasheet::wrap {deck} {
    set body [string map [list \\ \\\\\\\\ \" \\\\\" \{ \\\{ \} \\\}] $deck]
    return [join [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "C {devices/code_shown.sym} 0 0 0 0 {name=DECK only_toplevel=true value=\"$body\"}"] \n]\n
}

# A YAML scalar in double quotes
proc kerf::datasheet::quoted {text} {
    return "\"[string map [list \\ \\\\ \" \\\"] $text]\""
}

# Text of the characterisation file of one variant
# paths are relative to the project root, which root names from the file's folder.
proc kerf::datasheet::cace_text {variant rows parameters root_path work plot_corners has_sweep} {
    variable resistor_factors
    set lines [list "# CACE characterisation file of $variant" \
        "# Written by kerf datasheet $variant (lib/kerf/datasheet.tcl) from the limits file and benches/; do not edit." \
        "# Run it with make datasheets, which writes the corner files and the scaled netlists under $work first." \
        "name: $variant" \
        "description: [quoted "Switched three-stage ring oscillator, variant $variant, SKY130 1.8 V, schematic"]" \
        "PDK: sky130A" "cace_format: 5.2" "" \
        "paths:" "  root: $root_path" "  schematic: xschem" "  netlist: $work/netlist" \
        "  templates: datasheets/templates" "  runs: $work/runs" "" \
        "pins:"]
    foreach {pin type direction about} {
        VDD power inout "Supply" VSS ground inout "Ground"
        EN digital input "Enable, the ring runs while it is high"
        VCTRL signal input "Control voltage, 0 V to the supply"
        OUT signal output "Buffered ring output into 100 fF"} {
        lappend lines "  $pin:" "    description: [quoted $about]" "    type: $type" "    direction: $direction"
    }
    lappend lines "" "# One condition names the corner file, which sets the models, the temperature and the supply" \
        "default_conditions:" "  corner:" "    display: Corner" "    typical: tt" "" "parameters:"
    dict for {parameter group} $parameters {
        set bench [dict get $group bench]
        lappend lines "  $parameter:" "    display: $parameter" \
            "    description: [quoted "the $bench bench, rows [join [dict get $group rows] {, }]"]" "    spec:"
        foreach figure [dict get $kerf::bench::figures $bench] {
            set limit {}
            foreach name [dict get $group rows] {
                if {[dict get $rows $name figure] eq $figure} {
                    set limit [dict get $rows $name]
                    dict set limit row $name
                }
            }
            lappend lines "      $figure:"
            if {$limit eq {}} {
                lappend lines "        display: $figure" "        description: [quoted "no limit in this parameter"]" \
                    "        typical:" "          value: any"
            } else {
                # The unit goes into the display name: a CACE unit would scale the limit by its prefix
                set key [expr {[dict get $limit sense] eq "min" ? "minimum" : "maximum"}]
                set display [string trim "[dict get $limit row] [expr {[dict get $limit unit] eq {} ? {} : "([dict get $limit unit])"}]"]
                lappend lines "        display: [quoted $display]" "        description: [quoted [dict get $limit about]]" \
                    "        $key:" "          value: [dict get $limit limit]"
            }
        }
        lappend lines "    tool:" "      ngspice:" "        template: $bench.sch" "        format: ascii" \
            "        suffix: .data" "        variables: \[[join [dict get $kerf::bench::figures $bench] {, }]\]" \
            "        spiceinit_path: datasheets/templates/spiceinit" \
            "    conditions:" "      corner:" \
            "        enumerate: \[[join [lmap corner [dict get $group corners] {corner_file $corner [dict get $group temp]}] {, }]\]"
    }
    if {$has_sweep} {
        lappend lines "  resistor_sweep:" "    display: resistor_sweep" \
            "    description: [quoted "f0, ring Vpp and OUT swing at VCTRL 0 V with every resistor's length times rfactor"]" \
            "    spec:"
        foreach figure {sweep_f0_hz sweep_vpp_v sweep_out_v} {
            lappend lines "      $figure:" "        display: $figure" "        typical:" "          value: any"
        }
        lappend lines "    tool:" "      ngspice:" "        template: sweep.sch" "        format: ascii" \
            "        suffix: .data" "        variables: \[sweep_f0_hz, sweep_vpp_v, sweep_out_v\]" \
            "        spiceinit_path: datasheets/templates/spiceinit" \
            "    conditions:" "      corner:" "        enumerate: \[[join $plot_corners {, }]\]" \
            "      rfactor:" "        enumerate: \[[join $resistor_factors {, }]\]"
    }
    return [join $lines \n]\n
}

# Write the characterisation file and its templates
# base is the work folder of every variant, relative to the project root;
# the variant's own folder under it holds the corner files, the scaled
# netlists, CACE's netlist and its runs.
proc kerf::datasheet::write_cace {variant rows runs sweeps benches yaml_dir base root} {
    set templates [file join $yaml_dir templates]
    file mkdir $templates
    set corners_path "CACE{root}/$base/CACE{DUT_name}/corners"
    foreach bench [lsort -unique [lmap {key run} $runs {dict get $run bench}]] {
        kerf::run::spill [file join $templates $bench.sch] \
            [wrap [template_deck $bench [kerf::bench::body $benches $bench] $corners_path]]
    }
    if {[dict size $sweeps]} {
        kerf::run::spill [file join $templates sweep.sch] [wrap [sweep_text "$corners_path/CACE{corner}.spice" \
            "CACE{root}/$base/CACE{DUT_name}/scaled/rCACE{rfactor}.spice" "CACE{simpath}/CACE{filename}_CACE{N}.data"]]
    }
    kerf::run::spill [file join $templates spiceinit] [kerf::run::settings]
    set root_path [relative_path $root $yaml_dir]
    set yaml_relative [relative_path $yaml_dir $root]
    set plot_corners {}
    foreach sweep [dict values $sweeps] {
        if {[dict get $sweep corner] ni $plot_corners} {
            lappend plot_corners [dict get $sweep corner]
        }
    }
    set text [cace_text $variant $rows [parameters $rows] $root_path "$base/$variant" $plot_corners [dict size $sweeps]]
    set text [string map [list "templates: datasheets/templates" "templates: $yaml_relative/templates" \
        "spiceinit_path: datasheets/templates/spiceinit" "spiceinit_path: $yaml_relative/templates/spiceinit"] $text]
    set path [file join $yaml_dir $variant.yaml]
    kerf::run::spill $path $text
    return $path
}

# Path of a folder from another, both absolute
proc kerf::datasheet::relative_path {to from} {
    set to [file split [file normalize $to]]
    set from [file split [file normalize $from]]
    set common 0
    while {$common < [llength $to] && $common < [llength $from]
           && [lindex $to $common] eq [lindex $from $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $to $common end]
    if {![llength $parts]} {
        return .
    }
    return [file join {*}$parts]
}

# Run cace on a characterisation file
# cace exits 0 when every row is met and 2 when one is not; any other exit
# is a failure. It exits 0 on some failures too, so the results are read
# and counted afterwards by cace_results.
proc kerf::datasheet::run_cace {cace yaml root jobs pdk_root pdk log} {
    set command [list $cace $yaml -j $jobs -s schematic --no-progress-bar]
    set here [pwd]
    cd $root
    set saved {}
    foreach {name value} [list PDK_ROOT $pdk_root PDK $pdk] {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status 0
    if {[catch {exec {*}$command > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "failed: $message"
        }
    }
    foreach name {PDK_ROOT PDK} {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    cd $here
    if {$status ni {0 2}} {
        error "[kerf::run::failure_text cace $status] (see $log)"
    }
    return $status
}

# Conditions of one CACE run folder, from its conditions.yaml
proc kerf::datasheet::conditions {path} {
    set text [kerf::sizes::read_text $path "CACE conditions"]
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} continue
        if {![regexp {^(\w+): (.*)$} $line -> key value]} {
            error "CACE conditions $path: line '$line' is not KEY: VALUE"
        }
        dict set result $key [string trim $value {'"}]
    }
    return $result
}

# Results of a CACE run, in the form of plain_results
# Every parameter must hold one run folder a condition set, each with one
# data line of as many numbers as the parameter's variables. The tune
# points of the plots come from each tune run's ngspice output.
proc kerf::datasheet::cace_results {runs_dir rows sweeps plot_corners} {
    variable resistor_factors
    set found [glob -nocomplain -type d -directory $runs_dir RUN_*]
    if {[llength $found] != 1} {
        error "CACE runs folder $runs_dir holds [llength $found] RUN_ folders, not one"
    }
    set run_dir [lindex $found 0]
    if {![file exists [file join $run_dir summary.md]]} {
        error "CACE run $run_dir has no summary.md; see its flow.log"
    }
    set parameters [parameters $rows]
    if {[dict size $sweeps]} {
        dict set parameters resistor_sweep [dict create bench sweep corners $plot_corners temp {} rows {}]
    }
    set figures {}
    set plots {}
    dict for {parameter group} $parameters {
        set bench [dict get $group bench]
        set names [expr {$bench eq "sweep" ? {sweep_f0_hz sweep_vpp_v sweep_out_v} : [dict get $kerf::bench::figures $bench]}]
        set expected [expr {$bench eq "sweep" ? [llength $plot_corners] * [llength $resistor_factors] : [llength [dict get $group corners]]}]
        set folders [lsort [glob -nocomplain -type d -directory [file join $run_dir parameters $parameter] run_*]]
        if {[llength $folders] != $expected} {
            error "CACE parameter $parameter has [llength $folders] runs, not $expected (see [file join $run_dir flow.log])"
        }
        foreach folder $folders {
            set conditions [conditions [file join $folder conditions.yaml]]
            set data [glob -nocomplain -directory $folder *.data]
            if {[llength $data] != 1} {
                error "CACE run $folder holds [llength $data] data files, not one"
            }
            set values [string trim [kerf::run::slurp [lindex $data 0]]]
            if {[llength [split $values \n]] != 1 || [llength $values] != [llength $names]} {
                error "CACE run $folder: data '$values' is not one line of [llength $names] numbers"
            }
            foreach value $values name $names {
                if {![kerf::sizes::finite $value] && !($value eq [unfound_value $bench $name] && $value eq "inf")} {
                    error "CACE run $folder: data value '$value' is not a number"
                }
            }
            set corner_name [dict get $conditions corner]
            set temp [dict get $group temp]
            set corner [expr {$temp eq {} ? $corner_name : [string range $corner_name 0 [string first _ $corner_name]-1]}]
            if {$bench eq "sweep"} {
                lassign $values f0 vpp
                set f0 [expr {$f0 > 0 ? $f0 / 1e9 : "stopped"}]
                set points [expr {[dict exists $plots resistor $corner] ? [dict get $plots resistor $corner] : {}}]
                dict set plots resistor $corner [linsert $points end [list [dict get $conditions rfactor] $f0 $vpp]]
                continue
            }
            set key [run_name $bench $corner $temp]
            set result {}
            foreach name $names value $values {
                dict set result $name [expr {double($value)}]
            }
            dict set figures $key $result
            if {$bench eq "tune" && $temp eq {} && $corner in $plot_corners} {
                set text [kerf::sizes::read_text [file join $folder ngspice_stdout.out] "CACE ngspice output"]
                dict set plots vctrl $corner [plot_points $text $folder]
            }
        }
    }
    return [dict create figures $figures plots $plots]
}

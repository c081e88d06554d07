# Layer groups of the tech file, net names and the layer loss script
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::layers
package require kerf::paths

set topology [kerf::sizes::topology [case inverter_pmos_two_stage.tcl]]
set usage {usage: tclsh perf/loss_layers.tcl GDS ?-style hrhc? ?-tables {layers nets}? ?-topology FILE? ?-jobs 2?}

# Give a case file as lines
proc case_lines {name} {
    return [split [slurp [case $name]] \n]
}

# Edit a case tech file, giving the changes and each changed line with its index
proc edit_case {name style group setting} {
    set text [slurp [case $name]]
    lassign [kerf::layers::edit $text $style $group $setting] edited changes
    set before [split $text \n]
    set after [split $edited \n]
    if {[llength $before] != [llength $after]} {
        error "[llength $before] lines before, [llength $after] after"
    }
    set changed {}
    foreach old $before new $after index [lsearch -all $before *] {
        if {$old ne $new} {
            lappend changed $index $new
        }
    }
    return [list $changes $changed]
}

# Index of a line in a case file
proc line_of {name pattern} {
    return [lsearch -all -exact [case_lines $name] $pattern]
}

# Net names of a case netlist that differ from Magic's, sorted
proc renamed {name {topology {}}} {
    if {$topology eq {}} {
        set topology $::topology
    }
    set netlist [kerf::paths::parse_netlist [slurp [case $name]] $name]
    set names [kerf::paths::name_nets $netlist $topology]
    set result {}
    foreach net [lsort [dict keys $names]] {
        if {[dict get $names $net] ne $net} {
            lappend result $net [dict get $names $net]
        }
    }
    return $result
}

# Run perf/loss_layers.tcl, giving exit status and output
proc run_layers {environment args} {
    set command [list env {*}$environment [info nameofexecutable] [file join $::root perf loss_layers.tcl] {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# Sections
test layers-section-hrhc {the hrhc section runs from its variants line to the line before the next} -body {
    set lines [case_lines layers_tech.tech]
    lassign [kerf::layers::section $lines hrhc] first last
    list [lindex $lines $first] [lindex $lines [expr {$last + 1}]] [expr {$first == [line_of layers_tech.tech {variants (hrhc),(hrlc)}]}]
} -result {{variants (hrhc),(hrlc)} {variants (lrhc),(lrlc)} 1}

test layers-section-hrlc-lrlc {hrlc shares the hrhc section and lrlc the lrhc one} -body {
    set lines [case_lines layers_tech.tech]
    list [lindex $lines [lindex [kerf::layers::section $lines hrlc] 0]] [lindex $lines [lindex [kerf::layers::section $lines lrlc] 0]]
} -result {{variants (hrhc),(hrlc)} {variants (lrhc),(lrlc)}}

test layers-section-nominal-resistances {nominal takes the section with resistances, not the later one of capacitances} -body {
    set lines [case_lines layers_tech.tech]
    lassign [kerf::layers::section $lines nominal] first last
    list $first [lindex $lines [expr {$last + 1}]] [llength [line_of layers_tech.tech {variants (),(orig),(si)}]]
} -result [list [lindex [line_of layers_tech.tech {variants (),(orig),(si)}] 0] {variants (hrhc),(hrlc)} 2]

test layers-section-missing {a tech file without the hrhc section is refused at hrhc} -body {
    kerf::layers::section [case_lines layers_tech_no_hrhc.tech] hrhc
} -returnCodes error -result {tech file: 0 sections 'variants (hrhc),(hrlc)' with resist or contact lines for style hrhc, expected one}

test layers-section-missing-other-style {the same file still gives its nominal section} -body {
    set lines [case_lines layers_tech_no_hrhc.tech]
    lindex $lines [lindex [kerf::layers::section $lines nominal] 0]
} -result {variants (),(orig),(si)}

test layers-section-capacitances-only {a nominal variants line that heads only capacitances is no section} -body {
    kerf::layers::section [case_lines layers_tech_cap_only.tech] nominal
} -returnCodes error -result {tech file: 0 sections 'variants (),(orig),(si)' with resist or contact lines for style nominal, expected one}

test layers-section-unknown-style {an unknown style is refused} -body {
    kerf::layers::section [case_lines layers_tech.tech] hrxx
} -returnCodes error -result {unknown style 'hrxx', expected one of nominal, hrhc, hrlc, lrhc, lrlc}

# Edits
test layers-edit-short {li at 1 mohm changes only the li line of the hrhc section, keeping its spacing} -body {
    edit_case layers_tech.tech hrhc li short
} -result [list {{{resist (allli)/locali} 2060 1}} [list [line_of layers_tech.tech { resist (allli)/locali  2060}] { resist (allli)/locali  1}]]

test layers-edit-nominal {li at nominal values takes the nominal section's value} -body {
    edit_case layers_tech.tech hrhc li nominal
} -result [list {{{resist (allli)/locali} 2060 1060}} [list [line_of layers_tech.tech { resist (allli)/locali  2060}] { resist (allli)/locali  1060}]]

test layers-edit-tab {a value after a tab keeps the tab} -body {
    lindex [edit_case layers_tech.tech hrhc metal short] 1
} -result [list [line_of layers_tech.tech " resist (allm1)/metal1\t2070"] " resist (allm1)/metal1\t1" \
    [line_of layers_tech.tech { resist (allm2)/metal2  2080}] { resist (allm2)/metal2  1}]

test layers-edit-diff-contacts {the diffusion contacts change four lines, the ndiff and pdiff ones two each} -body {
    list [lindex [edit_case layers_tech.tech hrhc diff_contacts short] 0] \
        [lindex [edit_case layers_tech.tech hrhc pdiff_contacts nominal] 0] \
        [lindex [edit_case layers_tech.tech hrhc ndiff_contacts nominal] 0]
} -result {{{{contact ndc,nsc} 2090 1} {{contact ndic,ndilvtc,nndic} 2100 1} {{contact pdc,psc} 2110 1} {{contact pdic,pdilvtc,pdihvtc} 2120 1}} {{{contact pdc,psc} 2110 1110} {{contact pdic,pdilvtc,pdihvtc} 2120 1120}} {{{contact ndc,nsc} 2090 1090} {{contact ndic,ndilvtc,nndic} 2100 1100}}}

test layers-edit-every-group {every group has its lines in the case at hrhc} -body {
    lmap group [dict keys $kerf::layers::groups] {
        list $group [lmap change [lindex [edit_case layers_tech.tech hrhc $group short] 0] {lindex $change 1}]
    }
} -result {{diff_contacts {2090 2100 2110 2120}} {pdiff_contacts {2110 2120}} {ndiff_contacts {2090 2100}} {poly_contacts 2130} {mcon 2140} {vias {2150 2160}} {li 2060} {poly 2050} {diff {2020 2030}} {wells {2000 2010}} {metal {2070 2080}}}

test layers-edit-nominal-style {at the nominal style the nominal section is edited and the others are kept} -body {
    edit_case layers_tech.tech nominal li short
} -result [list {{{resist (allli)/locali} 1060 1}} [list [line_of layers_tech.tech { resist (allli)/locali  1060}] { resist (allli)/locali  1}]]

test layers-edit-lrlc {lrlc edits the lrhc section} -body {
    lindex [edit_case layers_tech.tech lrlc poly_contacts nominal] 0
} -result {{{contact pc,xpc} 630 1130}}

test layers-edit-whole-text {putting the value back gives the tech file byte for byte} -body {
    set text [slurp [case layers_tech.tech]]
    set edited [lindex [kerf::layers::edit $text hrhc mcon short] 0]
    string equal $text [string map {"contact mcon  1\n" "contact mcon  2140\n"} $edited]
} -result 1

test layers-edit-kit {every group is found in the kit's tech file at hrhc and at the nominal style} -body {
    set text [slurp [file join [kit_root] sky130A libs.tech magic sky130A.tech]]
    set counts {}
    foreach group [dict keys $kerf::layers::groups] {
        lappend counts [llength [lindex [kerf::layers::edit $text hrhc $group short] 1]] \
            [llength [lindex [kerf::layers::edit $text hrhc $group nominal] 1]] \
            [llength [lindex [kerf::layers::edit $text nominal $group short] 1]]
    }
    set counts
} -result {4 4 4 2 2 2 2 2 2 1 1 1 1 1 1 2 2 2 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2}

# Refused edits
test layers-missing-line {a group line missing from the style's section is refused} -body {
    kerf::layers::edit [slurp [case layers_tech_no_mcon.tech]] hrhc mcon short
} -returnCodes error -result {tech file: 0 lines 'contact mcon' in section 'variants (hrhc),(hrlc)', expected one}

test layers-missing-line-elsewhere {the same file edits mcon at the nominal style} -body {
    lindex [kerf::layers::edit [slurp [case layers_tech_no_mcon.tech]] nominal mcon short] 1
} -result {{{contact mcon} 1140 1}}

test layers-line-in-other-section {a group line present only in the lrhc section is refused at hrhc} -body {
    kerf::layers::edit [slurp [case layers_tech_lrhc_only.tech]] hrhc poly_contacts short
} -returnCodes error -result {tech file: 0 lines 'contact pc,xpc' in section 'variants (hrhc),(hrlc)', expected one}

test layers-line-in-other-section-found {the same line is found at lrhc} -body {
    lindex [kerf::layers::edit [slurp [case layers_tech_lrhc_only.tech]] lrhc poly_contacts short] 1
} -result {{{contact pc,xpc} 630 1}}

test layers-line-twice {a group line written twice in the section is refused} -body {
    kerf::layers::edit [slurp [case layers_tech_twice.tech]] hrhc metal short
} -returnCodes error -result {tech file: 2 lines 'resist (allm1)/metal1' in section 'variants (hrhc),(hrlc)', expected one}

test layers-garbled-value {a value that is not a number is refused} -body {
    kerf::layers::edit [slurp [case layers_tech_garbled.tech]] hrhc li short
} -returnCodes error -result {tech file: unparsed line 'resist (allli)/locali  206O'}

test layers-negative-value {a value of -1 is refused} -body {
    kerf::layers::edit [slurp [case layers_tech_negative.tech]] hrhc li short
} -returnCodes error -result {tech file: unparsed line 'resist (allli)/locali  -1'}

test layers-zero-value {a value of 0 is taken} -body {
    lindex [kerf::layers::edit [slurp [case layers_tech_zero.tech]] hrhc li short] 1
} -result {{{resist (allli)/locali} 0 1}}

test layers-no-nominal-value {a line missing from the nominal section refuses the nominal setting only} -body {
    set text [slurp [case layers_tech_no_nominal_poly.tech]]
    list [lindex [kerf::layers::edit $text hrhc poly short] 1] [catch {kerf::layers::edit $text hrhc poly nominal} message] $message
} -result {{{{resist (allpolynonres)/active} 2050 1}} 1 {tech file: 0 lines 'resist (allpolynonres)/active' in section 'variants (),(orig),(si)', expected one}}

test layers-value-words {a line with a fraction is read, one with a fifth word is refused} -body {
    list [kerf::layers::value " resist ndiffres/active  1040 0.5"] \
        [catch {kerf::layers::value " resist ndiffres/active 1040 0.5 7"} message] $message
} -result {1040 1 {tech file: unparsed line 'resist ndiffres/active 1040 0.5 7'}}

test layers-unknown-group {an unknown group is refused} -body {
    kerf::layers::edit [slurp [case layers_tech.tech]] hrhc metals short
} -returnCodes error -result {unknown layer group 'metals', expected one of diff_contacts, pdiff_contacts, ndiff_contacts, poly_contacts, mcon, vias, li, poly, diff, wells, metal}

test layers-unknown-setting {an unknown setting is refused} -body {
    kerf::layers::edit [slurp [case layers_tech.tech]] hrhc li zero
} -returnCodes error -result {unknown setting 'zero', expected short or nominal}

# magicrc
test layers-magicrc {the tech load line names the copy and every other line is kept} -body {
    set before [case_lines layers_magicrc.tcl]
    set after [split [kerf::layers::magicrc [slurp [case layers_magicrc.tcl]] /tmp/copy/nokit.tech] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [llength $before] [llength $after] $changed
} -result [list [llength [case_lines layers_magicrc.tcl]] [llength [case_lines layers_magicrc.tcl]] {{tech load /tmp/copy/nokit.tech}}]

test layers-magicrc-space {a path with a space is braced} -body {
    lsearch -inline [split [kerf::layers::magicrc [slurp [case layers_magicrc.tcl]] "/tmp/a copy/nokit.tech"] \n] tech*
} -result {tech load {/tmp/a copy/nokit.tech}}

test layers-magicrc-no-load {a magicrc without a tech load line is refused} -body {
    kerf::layers::magicrc [slurp [case layers_magicrc_no_load.tcl]] /tmp/copy/nokit.tech
} -returnCodes error -result {magicrc: 0 'tech load' lines, expected one}

test layers-magicrc-two-loads {a magicrc with two tech load lines is refused} -body {
    kerf::layers::magicrc [slurp [case layers_magicrc_two_loads.tcl]] /tmp/copy/nokit.tech
} -returnCodes error -result {magicrc: 2 'tech load' lines, expected one}

# Net names
set block_names {a_1078_162 s1_bot a_150_498 dly1 a_2118_482 f1 a_2737_1014 f2 a_2826_482 b a_358_498 dly2 a_3943_1014 f3 a_5434_254 buf a_567_1014 en_dly_b a_872_482 en_dly}

test nets-name-block {every unlabelled net of the block is named by the fingers on it} -body {
    renamed loss_nets_block.sp
} -result $block_names

test nets-name-reversed {the block with its lines reversed gives the same names} -body {
    renamed loss_nets_block_reversed.sp
} -result $block_names

test nets-name-labels {labelled nets keep their names} -body {
    set names [kerf::paths::name_nets [kerf::paths::parse_netlist [slurp [case loss_nets_block.sp]] block] $topology]
    lmap net {a ring VDD VSS EN VCTRL OUT} {dict get $names $net}
} -result {a ring VDD VSS EN VCTRL OUT}

test nets-name-split {a net split in two is refused} -body {
    renamed loss_nets_split.sp
} -returnCodes error -result {nets a_2826_482 and a_2900_100 both take the name b}

test nets-name-stray {a finger that no topology device fits is refused} -body {
    renamed loss_nets_stray.sp
} -returnCodes error -result {finger X29 (pfet, gate EN, channel VDD/ring) fits no topology device}

test nets-name-two-candidates {a net that can take either of two names is refused} -body {
    renamed loss_nets_twin.sp [kerf::sizes::topology [case loss_nets_twin.tcl]]
} -returnCodes error -result {net a_10_20 has 2 candidate names: x, y}

test nets-name-one-left {with x labelled, the other net takes y} -body {
    renamed loss_nets_twin_labelled.sp [kerf::sizes::topology [case loss_nets_twin.tcl]]
} -result {a_10_20 y}

test nets-name-garbled {a garbled netlist is refused before any naming} -body {
    renamed loss_garbled_value.sp
} -returnCodes error -result {loss_garbled_value.sp line 8: unparsed resistor 'R2 foot foot__s 2O'}

# Renamed text
set block [slurp [case loss_nets_block.sp]]
set block_named [kerf::paths::rename_nets $block \
    [kerf::paths::name_nets [kerf::paths::parse_netlist $block block] $topology]]

test nets-rename-lines {pieces take the role name and comments, labels and models are kept} -body {
    set lines [split $block_named \n]
    list [lindex $lines 0] [lsearch -inline $lines {X12 *}] [lsearch -inline $lines {X28 *}] \
        [lsearch -all -inline -regexp $lines {a_\d+_\d+}]
} -result [list [lindex [split $block \n] 0] {X12 b__t1 a__t4 VDD__t13 VDD__t14 sky130_fd_pr__pfet_01v8 w=1 l=0.15} \
    {X28 VSS__t21 buf__t4 OUT__t2 VSS__t22 sky130_fd_pr__nfet_01v8 w=1 l=0.15} {}]

test nets-rename-groups {on the renamed block the ring group takes the resistors of b} -body {
    list [llength [kerf::paths::group_resistors $block ring]] [llength [kerf::paths::group_resistors $block_named ring]]
} -result {17 24}

test nets-short-net {shorting b sets exactly its seven resistors to 0.001 ohm} -body {
    set changed {}
    foreach old [split $block_named \n] new [split [kerf::paths::short_net $block_named b] \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [llength $changed] [llength [lsearch -all -not -regexp $changed {^R\d+ b b__t\d 0\.001$}]]
} -result {7 0}

test nets-short-net-none {a net with no resistors is refused} -body {
    kerf::paths::short_net $block_named nobody
} -returnCodes error -result {net nobody: no resistors in the netlist}

# Script arguments
test layers-script-usage {the script with no arguments exits 1 with its usage} -body {
    puts "   running perf/loss_layers.tcl"
    run_layers {}
} -result [list 1 $usage]

test layers-script-two-inputs {two GDS files are refused} -body {
    run_layers {} a.gds b.gds
} -result [list 1 $usage]

test layers-script-jobs {-jobs 0 is refused} -body {
    run_layers {} a.gds -jobs 0
} -result [list 1 $usage]

test layers-script-style {an unknown style is refused} -body {
    run_layers {} a.gds -style hrxx
} -result [list 1 $usage]

test layers-script-tables {an unknown table is refused} -body {
    run_layers {} a.gds -tables {layers wires}
} -result [list 1 $usage]

test layers-script-repeated {an option given twice is refused} -body {
    run_layers {} a.gds -jobs 1 -jobs 2
} -result [list 1 $usage]

test layers-script-missing-gds {a missing GDS exits 1} -body {
    run_layers {} [case absent.gds]
} -match glob -result {1 {loss_layers: GDS */tests/cases/absent.gds: not found}}

# Script with a stand-in kit, Magic and ngspice
# The stand-in Magic copies the tech file that its magicrc loads into its
# folder and writes the netlists named by STUB_CASE: those of the rc tests,
# which no topology device fits, or those of the block of loss_nets_block.sp. The stand-in ngspice
# prints f0 = 3.0 for the unchanged style, nothing for li at 1 mohm, 3.3
# with exit status 3 for mcon at nominal values and 3.3 for the rest.
set stub [scratch loss_layers_stub]
set kit [file join $stub kit]
set magic_folder [file join $kit sky130A libs.tech magic]
file mkdir $magic_folder [file join $kit sky130A libs.tech combined] [file join $stub bin]
close [open [file join $kit sky130A libs.tech combined sky130.lib.spice] w]
file copy [case layers_tech.tech] [file join $magic_folder sky130A.tech]
file copy [case layers_magicrc.tcl] [file join $magic_folder sky130A.magicrc]
set gds [file join $stub block.gds]
close [open $gds w]
set channel [open [file join $stub bin magic] w]
puts $channel "#!/bin/sh
rc=\$4
tech=\$(sed -n 's/^tech load //p' \"\$rc\")
cp \"\$tech\" tech_seen.tech
echo \"\$rc\" > magicrc_seen.txt
cp [file join $root tests cases]/\$STUB_CASE\$KERF_EXTRACT_KIND.spice \$KERF_EXTRACT_KIND.spice"
close $channel
set channel [open [file join $stub bin ngspice] w]
puts $channel {#!/bin/sh
case "$2" in
  */style_hrhc/f0.sp) echo "f0 = 3.0" ;;
  */li_short/f0.sp) echo "f0 = " ;;
  */mcon_nominal/f0.sp) echo "f0 = 3.3"; exit 3 ;;
  *) echo "f0 = 3.3" ;;
esac}
close $channel
file attributes [file join $stub bin magic] -permissions 0755
file attributes [file join $stub bin ngspice] -permissions 0755
set channel [file tempfile probe]
close $channel
file delete $probe
set temporary [file join [file dirname $probe] kerf-loss-layers-test-[pid]]
file mkdir $temporary
set stub_environment [list PATH=[file join $stub bin]:$::env(PATH) PDK_ROOT=$kit TMPDIR=$temporary STUB_CASE=rc_]
set stub_output [file join $root build loss_layers block-hrhc]

test layers-script-stub-table {failed runs and an unnamed netlist are failed rows, the others are compared with the unchanged style} -body {
    puts "   running perf/loss_layers.tcl with a stand-in kit, Magic and ngspice"
    lassign [run_layers $stub_environment $gds -jobs 1] status output
    list $status [lsearch -all -inline -glob [split $output \n] |*]
} -result {1 {{| Resistors | Tech lines | f0 at 1 mohm (GHz) | Change (%) | f0 at nominal values (GHz) | Change (%) |} |---|---|---|---|---|---| {| hrhc, unchanged |  | 3.000 | +0.0 |  |  |} {| nominal style |  | 3.300 | +10.0 |  |  |} {| diff_contacts | ndc,nsc ndic,ndilvtc,nndic pdc,psc pdic,pdilvtc,pdihvtc | 3.300 | +10.0 | 3.300 | +10.0 |} {| pdiff_contacts | pdc,psc pdic,pdilvtc,pdihvtc | 3.300 | +10.0 | 3.300 | +10.0 |} {| ndiff_contacts | ndc,nsc ndic,ndilvtc,nndic | 3.300 | +10.0 | 3.300 | +10.0 |} {| poly_contacts | pc,xpc | 3.300 | +10.0 | 3.300 | +10.0 |} {| mcon | mcon | 3.300 | +10.0 | failed: ngspice exited 3; see build/loss_layers/block-hrhc/layers/mcon_nominal/f0.log |  |} {| vias | m2c m3c | 3.300 | +10.0 | 3.300 | +10.0 |} {| li | (allli)/locali | failed: no f0 in build/loss_layers/block-hrhc/layers/li_short/f0.log |  | 3.300 | +10.0 |} {| poly | (allpolynonres)/active | 3.300 | +10.0 | 3.300 | +10.0 |} {| diff | (*ndiff,nsd)/active (*pdiff,*psd)/active | 3.300 | +10.0 | 3.300 | +10.0 |} {| wells | (pwell,isosub)/well (nwell)/well | 3.300 | +10.0 | 3.300 | +10.0 |} {| metal | (allm1)/metal1 (allm2)/metal2 | 3.300 | +10.0 | 3.300 | +10.0 |} {| Shorted | Magic's name | Resistors | f0 (GHz) | Change (%) |} |---|---|---|---|---| {| none, hrhc unchanged |  | 0 | 3.000 | +0.0 |} {| every net |  |  | failed: build/loss_layers/block-hrhc/layers/style_hrhc/uwb_ring.spice: finger X0 (nfet, gate EN, channel VSS/ring) fits no topology device |  |}}}

test layers-script-stub-copies {Magic loaded an edited copy from outside the project, and the copies are gone} -body {
    set seen [slurp [file join $stub_output layers li_short resistive tech_seen.tech]]
    set rc [string trim [slurp [file join $stub_output layers li_short resistive magicrc_seen.txt]]]
    list [lindex [kerf::layers::edit $seen hrhc li nominal] 1] \
        [string match $temporary/* $rc] [string first $root/ $rc] [glob -nocomplain -directory $temporary *]
} -result {{{{resist (allli)/locali} 1 1060}} 1 -1 {}}

test layers-script-stub-unchanged {the unchanged rows load the kit's tech file as it is} -body {
    list [string equal [slurp [file join $stub_output layers style_hrhc lumped tech_seen.tech]] [slurp [case layers_tech.tech]]] \
        [string equal [slurp [file join $stub_output layers style_nominal resistive tech_seen.tech]] [slurp [case layers_tech.tech]]]
} -result {1 1}

test layers-script-stub-nominal-style {at the nominal style only the 1 mohm column runs, against the nominal style} -body {
    puts "   running perf/loss_layers.tcl -style nominal -tables layers with the stand-ins"
    lassign [run_layers $stub_environment $gds -style nominal -tables layers] status output
    list $status [lsearch -all -inline -glob [split $output \n] {| poly *}] [llength [glob -nocomplain -directory [file join $root build loss_layers block-nominal layers] *]]
} -result {1 {{| poly | (allpolynonres)/active | 3.300 | +0.0 |  |  |}} 12}

test layers-script-stub-nets {every net of the block is a row, named by its role, ports first and then in the topology's order} -body {
    puts "   running perf/loss_layers.tcl -tables nets with the stand-ins on the block"
    lassign [run_layers [lreplace $stub_environment end end STUB_CASE=layers_stub_] $gds -tables nets \
        -topology [case inverter_pmos_two_stage.tcl]] status output
    list $status [lsearch -all -inline -glob [split $output \n] |*]
} -result {0 {{| Shorted | Magic's name | Resistors | f0 (GHz) | Change (%) |} |---|---|---|---|---| {| none, hrhc unchanged |  | 0 | 3.000 | +0.0 |} {| none, nets named |  | 0 | 3.300 | +10.0 |} {| ring group |  | 24 | 3.300 | +10.0 |} {| ring_gate group |  | 8 | 3.300 | +10.0 |} {| ring_channel group |  | 16 | 3.300 | +10.0 |} {| supply group |  | 48 | 3.300 | +10.0 |} {| supply_channel group |  | 19 | 3.300 | +10.0 |} {| supply_bulk group |  | 29 | 3.300 | +10.0 |} {| other group |  | 44 | 3.300 | +10.0 |} {| VDD | label | 26 | 3.300 | +10.0 |} {| VSS | label | 22 | 3.300 | +10.0 |} {| EN | label | 4 | 3.300 | +10.0 |} {| VCTRL | label | 3 | 3.300 | +10.0 |} {| OUT | label | 2 | 3.300 | +10.0 |} {| dly1 | a_150_498 | 4 | 3.300 | +10.0 |} {| dly2 | a_358_498 | 4 | 3.300 | +10.0 |} {| en_dly_b | a_567_1014 | 7 | 3.300 | +10.0 |} {| en_dly | a_872_482 | 5 | 3.300 | +10.0 |} {| a | label | 8 | 3.300 | +10.0 |} {| ring | label | 9 | 3.300 | +10.0 |} {| s1_bot | a_1078_162 | 2 | 3.300 | +10.0 |} {| b | a_2826_482 | 7 | 3.300 | +10.0 |} {| f1 | a_2118_482 | 3 | 3.300 | +10.0 |} {| f2 | a_2737_1014 | 3 | 3.300 | +10.0 |} {| f3 | a_3943_1014 | 3 | 3.300 | +10.0 |} {| buf | a_5434_254 | 4 | 3.300 | +10.0 |}}}

test layers-script-missing-line {a group line missing from the kit's tech file stops the script before any extraction} -body {
    puts "   running perf/loss_layers.tcl on a tech file without the hrhc mcon line"
    file copy -force [case layers_tech_no_mcon.tech] [file join $magic_folder sky130A.tech]
    lassign [run_layers $stub_environment $gds] status output
    list $status [lindex [split $output \n] end] [llength [lsearch -all [split $output \n] *extracted*]]
} -result {1 {loss_layers: layer group mcon at short values, style hrhc: tech file: 0 lines 'contact mcon' in section 'variants (hrhc),(hrlc)', expected one} 0}

test layers-script-magicrc {a kit magicrc without a tech load line stops the script before any extraction} -body {
    puts "   running perf/loss_layers.tcl on a magicrc without a tech load line"
    file copy -force [case layers_tech.tech] [file join $magic_folder sky130A.tech]
    file copy -force [case layers_magicrc_no_load.tcl] [file join $magic_folder sky130A.magicrc]
    lassign [run_layers $stub_environment $gds -tables nets] status output
    file copy -force [case layers_magicrc.tcl] [file join $magic_folder sky130A.magicrc]
    list $status [lindex [split $output \n] end] [llength [lsearch -all [split $output \n] *extracted*]]
} -result [list 1 "loss_layers: $magic_folder/sky130A.magicrc: magicrc: 0 'tech load' lines, expected one" 0]

test layers-script-temporary-inside {a temporary folder inside the project is refused} -body {
    lassign [run_layers [list PATH=[file join $stub bin]:$::env(PATH) PDK_ROOT=$kit TMPDIR=$stub STUB_CASE=rc_] $gds] status output
    list $status [string match "loss_layers: temporary folder $stub/kerf-loss-layers-* is inside the project; set TMPDIR elsewhere" [lindex [split $output \n] end]]
} -result {1 1}

# Remove the stand-ins and the folders of their runs
file delete -force $stub $temporary $stub_output [file join $root build loss_layers block-nominal]
cleanupTests

# Tapered buffer and the wiring referral
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require kerf::characterise
package require kerf::size

set taper [kerf::sizes::topology [case taper_topology.tcl]]
set char [dict get [kerf::characterise::load [case char_ss.tcl]] devices]
set chars [dict create ss [dict create char $char vdd 1.71] ff [dict create char $char vdd 1.71]]
set ring {s1_p 16.0 s1_n 8.0 s2_p 16.0 s2_n 8.0 s3_p 16.0 s3_n 8.0}
set small {s1_p 8.0 s1_n 4.0 s2_p 8.0 s2_n 4.0 s3_p 8.0 s3_n 4.0}

# Stage input of each buffer stage, first to last, from a widths dict
proc inputs {topology widths} {
    global char
    set result {}
    dict for {node stage} [dict get $topology buffer] {
        lappend result [kerf::size::stage_input $char $topology $stage [dict get $widths [dict get $stage down]]]
    }
    return $result
}

# Taper
# Hand figure: ring carries the gates of s1 (16 um pfet and 8 um nfet at
# 0.15 um, cg + cgd a micron each) and the drains of s3, 41.589 fF without
# the buffer. A fifth of it is 8.3178 fF, and buffer stage 1 takes 4.6353
# fF a micron of its NMOS (its PMOS 2.9444 times as wide at 0.18 um), so
# its NMOS is 1.7944 um.
test taper-first-stage {buffer stage 1's input is a fifth of the ring node, 1.7944 um of NMOS} -body {
    set widths [kerf::size::buffer_widths $taper $char 1.71 $ring 1.0 0.0]
    list [format %.4f [dict get $widths buf1_n]] [format %.4f [expr {[dict get $widths buf1_p] / [dict get $widths buf1_n]}]]
} -result {1.7944 2.9444}

test taper-geometric {the stage inputs grow by one ratio from stage 1 to the output stage} -body {
    set widths [kerf::size::buffer_widths $taper $char 1.71 $ring 1.0 0.0]
    lassign [inputs $taper $widths] first second third fourth
    list [format %.4f [expr {$second / $first}]] [format %.4f [expr {$third / $second}]] \
        [format %.4f [expr {$fourth / $third}]] [expr {$fourth > $first}]
} -match regexp -result {^(\S+) \1 \1 1$}

test taper-share-doubled {twice the input share gives twice buffer stage 1, so a factor of 2 shows} -body {
    set doubled [kerf::size::buffer_widths [dict replace $taper buffer_input 0.4] $char 1.71 $ring 1.0 0.0]
    set plain [kerf::size::buffer_widths $taper $char 1.71 $ring 1.0 0.0]
    format %.3f [expr {[dict get $doubled buf1_n] / [dict get $plain buf1_n]}]
} -result 2.000

test taper-least-width {on half the ring, a fifth of its node would be 0.8972 um, so buffer stage 1 takes the least 1.2 um} -body {
    set widths [kerf::size::buffer_widths $taper $char 1.71 $small 1.0 0.0]
    list [format %.4f [dict get $widths buf1_n]] [format %.4f [expr {[dict get $widths buf1_p] / [dict get $widths buf1_n]}]]
} -result {1.2000 2.9444}

test taper-output-from-load {the output stage does not move with the ring or the input share} -body {
    set narrow [kerf::size::buffer_widths $taper $char 1.71 $ring 1.0 0.0]
    set other [kerf::size::buffer_widths [dict replace $taper buffer_input 0.1] $char 1.71 $ring 1.0 0.0]
    format %.4f [expr {[dict get $other buf4_n] / [dict get $narrow buf4_n]}]
} -result 1.0000

test taper-budget-binds {with a tight edge budget no stage is narrower than its edge time needs} -body {
    set old $kerf::size::taper_budget
    set kerf::size::taper_budget 0.1
    set widths [kerf::size::buffer_widths $taper $char 1.71 $ring 1.0 0.0]
    set kerf::size::taper_budget $old
    set result {}
    set nodes [dict keys [dict get $taper buffer]]
    set sizes [kerf::size::raw_sizes $taper $ring]
    set period [dict get [kerf::equations::ring $char $taper $sizes 1.71 low] period]
    foreach node [lrange $nodes 0 end-1] next [lrange $nodes 1 end] {
        set stage [dict get $taper buffer $node]
        set load [kerf::size::stage_input $char $taper [dict get $taper buffer $next] [dict get $widths [dict get $taper buffer $next down]]]
        set needed [kerf::size::stage_width $char $taper $stage $load 1.71 [expr {0.1 * $period}] $node]
        lappend result [expr {[dict get $widths [dict get $stage down]] >= $needed * (1 - 1e-9)}]
    }
    set result
} -result {1 1 1}

test taper-untapered {without buffer_input each stage is sized by buffer_share alone, not by the ring node} -body {
    set plain [dict remove $taper buffer_input]
    set one [kerf::size::buffer_widths $plain $char 1.71 $ring 1.0 0.0]
    set other [kerf::size::buffer_widths [dict replace $plain buffer_input 0.1] $char 1.71 $ring 1.0 0.0]
    list [dict size $one] [expr {[dict get $one buf1_n] != [dict get $other buf1_n]}]
} -result {8 1}

test taper-two-stages {a two-stage buffer with buffer_input takes its first stage from the ring node too} -body {
    set topology [dict replace [kerf::sizes::topology [case inverter_pmos_two_stage.tcl]] buffer_input 0.2]
    set doubled [kerf::size::buffer_widths [dict replace $topology buffer_input 0.4] $char 1.71 \
        {s1_p 16.0 s1_n 8.0 s1_foot 16.0 s2_p 16.0 s2_n 8.0 s3_p 16.0 s3_n 8.0} 1.0 0.0]
    set plain [kerf::size::buffer_widths $topology $char 1.71 \
        {s1_p 16.0 s1_n 8.0 s1_foot 16.0 s2_p 16.0 s2_n 8.0 s3_p 16.0 s3_n 8.0} 1.0 0.0]
    format %.3f [expr {[dict get $doubled buf1_n] / [dict get $plain buf1_n]}]
} -result 2.000

test taper-bad-share {a buffer_input over 1 is refused} -body {
    kerf::size::buffer_widths [dict replace $taper buffer_input 1.5] $char 1.71 $ring 1.0 0.0
} -returnCodes error -result {topology: buffer_input '1.5' is not a share between 0 and 1}

test taper-stage-impossible {a budget under the stage's own drain charge is refused} -body {
    set stage [dict get $taper buffer OUT]
    kerf::size::stage_width $char $taper $stage 100e-15 1.71 1e-15 OUT
} -returnCodes error -result {equations: buffer stage OUT can't meet its edge time at any width}

# Wiring referral
test referral-none {with no wiring figure the referral is 1} -body {
    set kerf::size::wiring {}
    kerf::size::referral $taper $chars 2.0 0.0
} -result 1.0

test referral-at-loss-scale {at the scale of the loss the referral is 1} -body {
    set kerf::size::wiring {capacitance 8e-15 scale 2.0}
    set factor [kerf::size::referral $taper $chars 2.0 0.0]
    set kerf::size::wiring {}
    format %.6f $factor
} -result 1.000000

test referral-both-sides {a ring narrower than the loss's is referred down, and a wider one not at all} -body {
    set kerf::size::wiring {capacitance 8e-15 scale 2.0}
    set narrow [kerf::size::referral $taper $chars 1.0 0.0]
    set just [kerf::size::referral $taper $chars 1.98 0.0]
    set wide [kerf::size::referral $taper $chars 4.0 0.0]
    set kerf::size::wiring {}
    list [expr {$narrow < $just}] [expr {$just < 1.0}] $wide
} -result {1 1 1.0}

# Hand figure: without feedback every stage delay is C V / I, so adding w
# to each node raises the period by the mean of (C + w) / I over that of
# C / I. The widths at each scale come from the equations, and the ratio
# is computed from the node capacitances and drives that they give.
test referral-hand {the referral at half the loss's scale is the ratio of (C + w) / I sums, within 0.1%} -body {
    set w 8e-15
    set kerf::size::wiring [dict create capacitance $w scale 2.0]
    set factor [kerf::size::referral $taper $chars 1.0 0.0]
    set kerf::size::wiring {}
    set rho {}
    foreach scale {2.0 1.0} {
        set widths [kerf::size::widths $taper $char $char 1.71 1.71 $scale 0.0]
        set sizes [kerf::size::raw_sizes $taper $widths]
        set bare 0.0
        set wired 0.0
        dict for {node stage} [dict get $taper stages] {
            set drive [kerf::equations::drive $char $taper $sizes $stage 1.71]
            set capacitance [kerf::equations::node_capacitance $char $taper $sizes $node {} 0 0.0]
            foreach current [list [dict get $drive rise] [dict get $drive fall]] {
                set bare [expr {$bare + $capacitance / $current}]
                set wired [expr {$wired + ($capacitance + $w) / $current}]
            }
        }
        lappend rho [expr {$wired / $bare}]
    }
    set hand [expr {[lindex $rho 0] / [lindex $rho 1]}]
    expr {abs($factor / $hand - 1.0) < 1e-3 ? "agrees" : "factor $factor against $hand"}
} -result agrees

test refer-f0-only {refer scales f0 and leaves Vpp and the OUT swing} -body {
    kerf::size::refer {ss {low {f0 4e9 vpp 1.5 out 1.4}} ff {high {f0 5e9 vpp 1.8 out 1.7}}} 0.5
} -result {ss {low {f0 2000000000.0 vpp 1.5 out 1.4}} ff {high {f0 2500000000.0 vpp 1.8 out 1.7}}}

cleanupTests

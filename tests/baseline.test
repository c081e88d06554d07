# Nelder-Mead baseline penalty
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root perf baseline.tcl]

# Slacks inside every band, with the given rows changed
proc slacks_with {args} {
    set slacks [dict create f0_max {0.02 ss} vpp_floor {0.5 fs} out_swing {1.0 ff} tuning_ratio {0.004 sf}]
    foreach {row value} $args {
        dict set slacks $row [list $value [lindex [dict get $slacks $row] 1]]
    }
    return $slacks
}

proc penalty_of {args} {
    format %.3g [baseline::penalty [slacks_with {*}$args] {f0_max vpp_floor out_swing tuning_ratio}]
}

# Output of kerf size with the given chosen slacks and count
proc kerf_text {parts {count 18}} {
    return [join [list \
        "kerf size: equations: scale 5.640 um, fraction 0.348; f0_max +2.4% at ss; 6 transients so far" \
        "kerf size: chosen: scale 5.640 um, fraction 0.268; $parts; 18 transients so far" \
        "kerf size: $count transients" \
        "kerf size: wrote build/baseline/kerf.sizes"] \n]\n
}

# Bands
test penalty-inside {every row inside its band gives zero} -body {
    penalty_of
} -result 0

test penalty-f0-edges {f0_max at 0 and 5% slack gives zero} -body {
    list [penalty_of f0_max 0.0] [penalty_of f0_max 0.05]
} -result {0 0}

test penalty-f0-under {f0_max 0.1% under its band} -body {
    penalty_of f0_max -0.001
} -result 1e-06

test penalty-f0-over {f0_max 0.1% over its band} -body {
    penalty_of f0_max 0.051
} -result 1e-06

test penalty-ratio-edges {tuning_ratio at 0 and 1.2% slack gives zero} -body {
    list [penalty_of tuning_ratio 0.0] [penalty_of tuning_ratio 0.012]
} -result {0 0}

test penalty-ratio-under {tuning_ratio 0.1% under its band} -body {
    penalty_of tuning_ratio -0.001
} -result 1e-06

test penalty-ratio-over {tuning_ratio 0.1% over its band} -body {
    penalty_of tuning_ratio 0.013
} -result 1e-06

test penalty-vpp {vpp_floor at 0 and far over gives zero, 0.1% under does not} -body {
    list [penalty_of vpp_floor 0.0] [penalty_of vpp_floor 3.0] [penalty_of vpp_floor -0.001]
} -result {0 0 1e-06}

test penalty-out {out_swing at 0 and far over gives zero, 0.1% under does not} -body {
    list [penalty_of out_swing 0.0] [penalty_of out_swing 3.0] [penalty_of out_swing -0.001]
} -result {0 0 1e-06}

test penalty-sum {two rows out of band add their squares} -body {
    penalty_of f0_max -0.01 tuning_ratio 0.032
} -result 0.0005

# Missing and garbled rows
test penalty-missing-row {a row without a slack is an error} -body {
    baseline::penalty [dict remove [slacks_with] tuning_ratio] {f0_max vpp_floor out_swing tuning_ratio}
} -returnCodes error -result {no slack for row tuning_ratio}

test penalty-garbled-slack {a slack that is no number is an error} -body {
    penalty_of vpp_floor NaN
} -returnCodes error -result {row vpp_floor: slack 'NaN' is not a number}

# Refused points
test refusal-edges {scale 0.5 um and fraction 0.02 are simulated} -body {
    baseline::refusal 0.5 0.02
} -result {}

test refusal-scale {scale just under 0.5 um is refused} -body {
    baseline::refusal 0.499 0.5
} -result {scale under 0.5 um}

test refusal-fraction {fraction just under 0.02 is refused} -body {
    baseline::refusal 3.0 0.0199
} -result {fraction under 0.02}

test refusal-no-feedback {without feedback only the scale is refused} -body {
    list [baseline::refusal 3.0 {}] [baseline::refusal 0.49 {}]
} -result {{} {scale under 0.5 um}}

test objective-refused {a refused point gives the large penalty and no evaluation} -body {
    set baseline::evaluations {}
    list [baseline::objective 0.4 0.5] [llength $baseline::evaluations]
} -output {*refused: scale 0.400 um, fraction 0.500 (scale under 0.5 um); no simulation*} \
    -match glob -result {1e3 0}

# Worst slack and least penalty, both orders
test worst-first {the least slack first} -body {
    baseline::worst {f0_max {-0.02 ss} tuning_ratio {0.01 sf}}
} -result {-0.02 f0_max ss}

test worst-last {the least slack last} -body {
    baseline::worst {f0_max {0.02 ss} tuning_ratio {-0.01 ff}}
} -result {-0.01 tuning_ratio ff}

test worst-empty {no slacks is an error} -body {
    baseline::worst {}
} -returnCodes error -result {no slacks}

test best-first {the least penalty first} -body {
    dict get [baseline::best {{number 1 penalty 0.001} {number 2 penalty 0.004}}] number
} -result 1

test best-last {the least penalty last} -body {
    dict get [baseline::best {{number 1 penalty 0.004} {number 2 penalty 0.001}}] number
} -result 2

# Output of kerf size
test kerf-result {count, chosen point and worst slack} -body {
    set result [baseline::kerf_result [kerf_text "f0_max +4.8% at ss, tuning_ratio +0.6% at sf, vpp_floor +65.8% at fs"]]
    list [dict get $result transients] [dict get $result scale] [dict get $result fraction] [dict get $result worst]
} -result {18 5.640 0.268 {0.006 tuning_ratio sf}}

test kerf-result-worst-first {the least chosen slack first} -body {
    dict get [baseline::kerf_result [kerf_text "f0_max -1.5% at ss, tuning_ratio +0.6% at sf"]] worst
} -result {-0.015 f0_max ss}

test kerf-result-no-count {output without the count line is an error} -body {
    baseline::kerf_result [string map {"kerf size: 18 transients\n" {}} [kerf_text "f0_max +4.8% at ss"]]
} -returnCodes error -result {kerf size printed 0 transient count lines, not one}

test kerf-result-garbled {a chosen slack that is no percentage is an error} -body {
    baseline::kerf_result [kerf_text "f0_max nan% at ss"]
} -returnCodes error -result {unparsed slack 'f0_max nan% at ss' in chosen line 'kerf size: chosen: scale 5.640 um, fraction 0.268; f0_max nan% at ss; 18 transients so far'}

test kerf-result-count-mismatch {a count line that disagrees with the chosen line is an error} -body {
    baseline::kerf_result [kerf_text "f0_max +4.8% at ss" 24]
} -returnCodes error -result {chosen line gives 18 transients, the count line 24}

test kerf-result-empty {empty output is an error} -body {
    baseline::kerf_result {}
} -returnCodes error -result {kerf size printed 0 transient count lines, not one}

cleanupTests

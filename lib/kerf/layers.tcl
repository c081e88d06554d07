# Resistor layer groups of Magic's tech file
package require Tcl 8.6
package provide kerf::layers 1.0

namespace eval kerf::layers {
    # Lines of each group, by keyword and layers
    variable groups {
        diff_contacts  {{contact ndc,nsc} {contact ndic,ndilvtc,nndic} {contact pdc,psc} {contact pdic,pdilvtc,pdihvtc}}
        pdiff_contacts {{contact pdc,psc} {contact pdic,pdilvtc,pdihvtc}}
        ndiff_contacts {{contact ndc,nsc} {contact ndic,ndilvtc,nndic}}
        poly_contacts  {{contact pc,xpc}}
        mcon           {{contact mcon}}
        vias           {{contact m2c} {contact m3c}}
        li             {{resist (allli)/locali}}
        poly           {{resist (allpolynonres)/active}}
        diff           {{resist (*ndiff,nsd)/active} {resist (*pdiff,*psd)/active}}
        wells          {{resist (pwell,isosub)/well} {resist (nwell)/well}}
        metal          {{resist (allm1)/metal1} {resist (allm2)/metal2}}
    }

    # Variants line of the section that holds each style's resistances
    variable sections {
        nominal (),(orig),(si)
        hrhc    (hrhc),(hrlc)
        hrlc    (hrhc),(hrlc)
        lrhc    (lrhc),(lrlc)
        lrlc    (lrhc),(lrlc)
    }

    # Value that shorts a group, in the tech file's milliohms
    variable short 1
}

# First and last line index of a style's variant section of resistances
# A section runs from its variants line to the line before the next one. The
# nominal style's variants line heads a section of capacitances too, so only
# a section with resist or contact lines counts.
proc kerf::layers::section {lines style} {
    variable sections
    if {![dict exists $sections $style]} {
        error "unknown style '$style', expected one of [join [dict keys $sections] {, }]"
    }
    set header [dict get $sections $style]
    set starts [lsearch -all -regexp $lines {^\s*variants\s}]
    lappend starts [llength $lines]
    set found {}
    foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        if {[regexp -inline -all {\S+} [lindex $lines $start]] ne [list variants $header]} continue
        set last [expr {$next - 1}]
        if {[lsearch -regexp [lrange $lines $start $last] {^\s*(resist|contact)\s}] >= 0} {
            lappend found [list $start $last]
        }
    }
    if {[llength $found] != 1} {
        error "tech file: [llength $found] sections 'variants $header' with resist or contact lines for style $style, expected one"
    }
    return [lindex $found 0]
}

# Index of the one line in a section with a group line's keyword and layers
proc kerf::layers::find {lines range key} {
    lassign $range first last
    set found {}
    for {set index $first} {$index <= $last} {incr index} {
        if {[lrange [regexp -all -inline {\S+} [lindex $lines $index]] 0 1] eq $key} {
            lappend found $index
        }
    }
    set header [string trim [lindex $lines $first]]
    if {[llength $found] != 1} {
        error "tech file: [llength $found] lines '$key' in section '$header', expected one"
    }
    return [lindex $found 0]
}

# Resistance of a group line, in milliohms
proc kerf::layers::value {line} {
    set words [regexp -all -inline {\S+} $line]
    set value [lindex $words 2]
    if {[llength $words] ni {3 4} || ![string is double -strict $value] || $value < 0} {
        error "tech file: unparsed line '[string trim $line]'"
    }
    return $value
}

# Tech text with a group's lines in one style's section set anew
# The setting is short (1 milliohm) or nominal (the value of the nominal
# style's section). Only the value word of each line is replaced. Gives the
# text and, for each line, {key old new}.
proc kerf::layers::edit {text style group setting} {
    variable groups
    variable short
    if {![dict exists $groups $group]} {
        error "unknown layer group '$group', expected one of [join [dict keys $groups] {, }]"
    }
    if {$setting ni {short nominal}} {
        error "unknown setting '$setting', expected short or nominal"
    }
    set lines [split $text \n]
    set range [section $lines $style]
    if {$setting eq "nominal"} {
        set reference [section $lines nominal]
    }

    set changes {}
    foreach key [dict get $groups $group] {
        set index [find $lines $range $key]
        set line [lindex $lines $index]
        set old [value $line]
        if {$setting eq "short"} {
            set new $short
        } else {
            set new [value [lindex $lines [find $lines $reference $key]]]
        }
        lassign [lindex [regexp -all -inline -indices {\S+} $line] 2] from to
        lset lines $index [string replace $line $from $to $new]
        lappend changes [list $key $old $new]
    }
    return [list [join $lines \n] $changes]
}

# magicrc text that loads another tech file
proc kerf::layers::magicrc {text tech} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^\s*tech\s+load\s}]
    if {[llength $found] != 1} {
        error "magicrc: [llength $found] 'tech load' lines, expected one"
    }
    lset lines [lindex $found 0] [list tech load $tech]
    return [join $lines \n]
}

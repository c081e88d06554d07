# uwb_ring corner extraction
# Run by kerf extract, in the folder that gets the netlist:
#     magic -dnull -noconsole -rcfile MAGICRC layout/extract.tcl
# with KERF_EXTRACT_GDS (the block's GDS), KERF_EXTRACT_STYLE (nominal or one
# of the tech file's hrhc, hrlc, lrhc, lrlc) and KERF_EXTRACT_KIND (lumped or
# resistive). The settings are those of signoff's own extraction, with the
# style chosen before the first extract.

proc fail {message} {
    puts stderr "uwb_ring extract: $message"
    exit 1
}

# Settings
foreach name {GDS STYLE KIND} {
    if {![info exists ::env(KERF_EXTRACT_$name)] || $::env(KERF_EXTRACT_$name) eq {}} {
        fail "KERF_EXTRACT_$name is not set"
    }
}
set gds_path [file normalize $::env(KERF_EXTRACT_GDS)]
set style $::env(KERF_EXTRACT_STYLE)
set kind $::env(KERF_EXTRACT_KIND)
if {![file readable $gds_path]} {
    fail "no GDS at $gds_path"
}
if {$style ni {nominal hrhc hrlc lrhc lrlc}} {
    fail "unknown style '$style'"
}
if {$kind ni {lumped resistive}} {
    fail "unknown kind '$kind'"
}
set magic_style [expr {$style eq "nominal" ? "ngspice()" : "ngspice($style)"}]

# Read and flatten the block
# extresist follows nets inside one cell only, so both kinds run on a flat copy.
crashbackups stop
drc off
if {[catch {
    gds read $gds_path
    if {[cellname list exists uwb_ring] eq 0} {
        error "the GDS holds no cell uwb_ring"
    }
    load uwb_ring
    select top cell
    expand
    flatten uwb_ring_flat
    load uwb_ring_flat
    select top cell
    expand
} message]} {
    fail $message
}

# Style
# Magic keeps the old style when the name is unknown and only prints a
# message, so the style line of the .ext file is read back below.
extract style $magic_style
puts "uwb_ring extract: style $magic_style, $kind"

# Extract
if {[catch {
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    if {$kind eq "lumped"} {
        extract no resistance
        extract do aliases
        extract all
        ext2spice -o lumped.spice
    } else {
        extresist simplify off
        port makeall
        extract all
        extresist threshold 0
        extresist tolerance 1e-6
        extresist all
        ext2spice extresist on
        ext2spice -o resistive.spice
    }
} message]} {
    fail $message
}
if {[catch {
    set channel [open uwb_ring_flat.ext r]
    set head [read $channel 2000]
    close $channel
} message]} {
    fail "no uwb_ring_flat.ext: $message"
}
if {![regexp -line {^style (\S+)$} $head -> written] || $written ne $magic_style} {
    fail "the extraction ran in style '[expr {[info exists written] ? $written : {none}}]', not '$magic_style'"
}
puts "uwb_ring extract: wrote $kind.spice"
quit -noprompt

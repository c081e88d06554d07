# Extraction loss of the uwb_ring block
# Written by bin/kerf loss; kerf size raises its schematic targets by it.
# Measured on the committed block (inverter_pmos, scale 4.1893 um, feedback fraction 0.2785), by signoff sim signoff/uwb_ring.toml tune --schematic --out build/loss/schematic and signoff sim signoff/uwb_ring.toml wiring --out build/loss/wiring, on the corner extractions of make extract.
# Tune bench logs: build/loss/schematic (schematic) and the wiring bench of build/loss/wiring (extracted at each corner's own R and C).
# Wiring is the mean capacitance on nodes a, b and ring of build/loss/wiring/netlists/uwb_ring.spice.
# The scale line below was taken from the note above when kerf loss began to write it.
scale 4.1893
wiring 8.018e-15
corners {
    tt {
        low {f0 {schematic 5.16181 extracted 3.99836} vpp {schematic 1.56721 extracted 1.52704} out {schematic 1.34735 extracted 1.55145}}
        high {f0 {schematic 4.30276 extracted 3.31828} vpp {schematic 1.78335 extracted 1.77216} out {schematic 1.73403 extracted 1.77435}}
    }
    ss {
        low {f0 {schematic 4.01948 extracted 2.86561} vpp {schematic 1.48549 extracted 1.43402} out {schematic 1.33734 extracted 1.5057}}
        high {f0 {schematic 3.3354 extracted 2.35409} vpp {schematic 1.69712 extracted 1.68548} out {schematic 1.66811 extracted 1.70606}}
    }
    ff {
        low {f0 {schematic 6.53952 extracted 5.41669} vpp {schematic 1.6373 extracted 1.60876} out {schematic 1.45536 extracted 1.62607}}
        high {f0 {schematic 5.46166 extracted 4.52839} vpp {schematic 1.86461 extracted 1.85608} out {schematic 1.79364 extracted 1.84306}}
    }
    sf {
        low {f0 {schematic 4.97842 extracted 3.85054} vpp {schematic 1.56805 extracted 1.53765} out {schematic 1.33619 extracted 1.57416}}
        high {f0 {schematic 4.26618 extracted 3.2849} vpp {schematic 1.7631 extracted 1.76007} out {schematic 1.70605 extracted 1.76}}
    }
    fs {
        low {f0 {schematic 5.27235 extracted 4.08687} vpp {schematic 1.54743 extracted 1.5005} out {schematic 1.36167 extracted 1.52257}}
        high {f0 {schematic 4.30099 extracted 3.31791} vpp {schematic 1.79982 extracted 1.78147} out {schematic 1.75235 extracted 1.78372}}
    }
}

# Extraction loss of the uwb_ring block on nominal wiring
# Written by bin/kerf loss; kerf size raises its schematic targets by it.
# The extracted run is signoff's netlist, wiring at nominal R and C at every
# corner. make size, make size-winner and make rank read this file until the
# design of the ss RC corner; designs/extraction_loss.tcl is the loss on each
# corner's own wiring.
# Measured on the block of the committed sizes before this loss (scale 4.191 um, feedback fraction 0.278), by signoff run and signoff sim tune --schematic.
# Tune bench logs: build/signoff/n3_sch (schematic) and build/loss_n3 (extracted).
# Wiring is the mean capacitance on nodes a, b and ring of build/loss_n3/uwb_ring_rc.spice.
# The scale line below was taken from the note above when kerf loss began to write it.
scale 4.191
wiring 8.019e-15
corners {
    tt {
        low {f0 {schematic 5.16225 extracted 4.00398} vpp {schematic 1.56733 extracted 1.52535} out {schematic 1.36591 extracted 1.54857}}
        high {f0 {schematic 4.30284 extracted 3.32079} vpp {schematic 1.78313 extracted 1.77098} out {schematic 1.73152 extracted 1.7727}}
    }
    ss {
        low {f0 {schematic 4.01978 extracted 3.21794} vpp {schematic 1.48547 extracted 1.45261} out {schematic 1.35247 extracted 1.49257}}
        high {f0 {schematic 3.33545 extracted 2.65627} vpp {schematic 1.69691 extracted 1.69336} out {schematic 1.66615 extracted 1.7036}}
    }
    ff {
        low {f0 {schematic 6.54008 extracted 4.90867} vpp {schematic 1.63759 extracted 1.58603} out {schematic 1.46526 extracted 1.62522}}
        high {f0 {schematic 5.46172 extracted 4.08242} vpp {schematic 1.86453 extracted 1.84348} out {schematic 1.7882 extracted 1.83955}}
    }
    sf {
        low {f0 {schematic 4.97892 extracted 3.85424} vpp {schematic 1.56829 extracted 1.53633} out {schematic 1.35572 extracted 1.5717}}
        high {f0 {schematic 4.26633 extracted 3.28693} vpp {schematic 1.76292 extracted 1.75896} out {schematic 1.70295 extracted 1.75828}}
    }
    fs {
        low {f0 {schematic 5.27267 extracted 4.09431} vpp {schematic 1.54736 extracted 1.49823} out {schematic 1.37856 extracted 1.5197}}
        high {f0 {schematic 4.30101 extracted 3.32072} vpp {schematic 1.79969 extracted 1.78026} out {schematic 1.75028 extracted 1.78204}}
    }
}

# Extraction loss of the uwb_ring block
# Written by bin/kerf loss; kerf size raises its schematic targets by it.
# Measured on the block of designs/uwb_ring.sizes, by make loss.
# Tune bench logs: build/loss/schematic (schematic) and the wiring bench of build/loss/wiring (extracted at each corner's own R and C).
# Wiring is the mean capacitance on nodes a, b and ring of build/loss/wiring/netlists/uwb_ring.spice.
scale 3.7219
wiring 6.238e-15
corners {
    tt {
        low {f0 {schematic 5.49595 extracted 4.41496} vpp {schematic 1.55431 extracted 1.50408} out {schematic 1.1691 extracted 1.27836}}
        high {f0 {schematic 4.57072 extracted 3.66206} vpp {schematic 1.80595 extracted 1.77248} out {schematic 1.41566 extracted 1.5187}}
    }
    ss {
        low {f0 {schematic 4.28602 extracted 3.20439} vpp {schematic 1.47408 extracted 1.41243} out {schematic 1.14884 extracted 1.26175}}
        high {f0 {schematic 3.54804 extracted 2.63449} vpp {schematic 1.71881 extracted 1.67974} out {schematic 1.39082 extracted 1.48862}}
    }
    ff {
        low {f0 {schematic 6.94806 extracted 5.91986} vpp {schematic 1.62662 extracted 1.58823} out {schematic 1.14725 extracted 1.29404}}
        high {f0 {schematic 5.79756 extracted 4.94281} vpp {schematic 1.88956 extracted 1.8665} out {schematic 1.39239 extracted 1.53388}}
    }
    sf {
        low {f0 {schematic 5.28227 extracted 4.23931} vpp {schematic 1.55553 extracted 1.5147} out {schematic 1.15718 extracted 1.28697}}
        high {f0 {schematic 4.52513 extracted 3.62141} vpp {schematic 1.78486 extracted 1.75795} out {schematic 1.35657 extracted 1.48436}}
    }
    fs {
        low {f0 {schematic 5.62254 extracted 4.51633} vpp {schematic 1.53992 extracted 1.47958} out {schematic 1.17122 extracted 1.26663}}
        high {f0 {schematic 4.57601 extracted 3.66185} vpp {schematic 1.8233 extracted 1.78422} out {schematic 1.45304 extracted 1.53772}}
    }
}

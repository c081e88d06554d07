# Extraction loss without the burst figures
scale 4.0
wiring 8.0e-15
corners {
    tt {
        low {f0 {schematic 5.3 extracted 4.1} vpp {schematic 1.56 extracted 1.50} out {schematic 1.18 extracted 1.41}}
        high {f0 {schematic 4.4 extracted 3.4} vpp {schematic 1.79 extracted 1.77} out {schematic 1.61 extracted 1.72}}
    }
    ss {
        low {f0 {schematic 4.2 extracted 3.3} vpp {schematic 1.48 extracted 1.43} out {schematic 1.02 extracted 1.33}}
        high {f0 {schematic 3.5 extracted 2.7} vpp {schematic 1.70 extracted 1.69} out {schematic 1.54 extracted 1.64}}
    }
    ff {
        low {f0 {schematic 6.8 extracted 5.0} vpp {schematic 1.63 extracted 1.55} out {schematic 1.22 extracted 1.49}}
        high {f0 {schematic 5.6 extracted 4.1} vpp {schematic 1.87 extracted 1.84} out {schematic 1.63 extracted 1.79}}
    }
    sf {
        low {f0 {schematic 5.2 extracted 4.0} vpp {schematic 1.56 extracted 1.51} out {schematic 1.13 extracted 1.38}}
        high {f0 {schematic 4.4 extracted 3.4} vpp {schematic 1.77 extracted 1.76} out {schematic 1.57 extracted 1.70}}
    }
    fs {
        low {f0 {schematic 5.5 extracted 4.2} vpp {schematic 1.54 extracted 1.47} out {schematic 0.87 extracted 1.33}}
        high {f0 {schematic 4.4 extracted 3.4} vpp {schematic 1.81 extracted 1.77} out {schematic 1.63 extracted 1.73}}
    }
}

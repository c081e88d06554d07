# Extraction loss with a burst figure that is not a number
scale 4.0
wiring 8.0e-15
corners {
    tt {
        low {f0 {schematic 5.3 extracted 4.1} vpp {schematic 1.56 extracted 1.50} out {schematic 1.18 extracted 1.41}}
        high {f0 {schematic 4.4 extracted 3.4} vpp {schematic 1.79 extracted 1.77} out {schematic 1.61 extracted 1.72}}
        burst {t_first_ns {schematic 0.30 extracted 0.36} start_spread_ps {schematic 15 extracted 16.5} energy_pj {schematic 7.8 extracted 6.9}}
    }
    ss {
        low {f0 {schematic 4.2 extracted 3.3} vpp {schematic 1.48 extracted 1.43} out {schematic 1.02 extracted 1.33}}
        high {f0 {schematic 3.5 extracted 2.7} vpp {schematic 1.70 extracted 1.69} out {schematic 1.54 extracted 1.64}}
        burst {t_first_ns {schematic 0.35 extracted 0.4g9} start_spread_ps {schematic 20 extracted 22} energy_pj {schematic 7.2 extracted 6.1}}
    }
    ff {
        low {f0 {schematic 6.8 extracted 5.0} vpp {schematic 1.63 extracted 1.55} out {schematic 1.22 extracted 1.49}}
        high {f0 {schematic 5.6 extracted 4.1} vpp {schematic 1.87 extracted 1.84} out {schematic 1.63 extracted 1.79}}
        burst {t_first_ns {schematic 0.24 extracted 0.29} start_spread_ps {schematic 10 extracted 11} energy_pj {schematic 8.6 extracted 7.4}}
    }
    sf {
        low {f0 {schematic 5.2 extracted 4.0} vpp {schematic 1.56 extracted 1.51} out {schematic 1.13 extracted 1.38}}
        high {f0 {schematic 4.4 extracted 3.4} vpp {schematic 1.77 extracted 1.76} out {schematic 1.57 extracted 1.70}}
        burst {t_first_ns {schematic 0.31 extracted 0.37} start_spread_ps {schematic 14 extracted 15.4} energy_pj {schematic 7.6 extracted 6.6}}
    }
    fs {
        low {f0 {schematic 5.5 extracted 4.2} vpp {schematic 1.54 extracted 1.47} out {schematic 0.87 extracted 1.33}}
        high {f0 {schematic 4.4 extracted 3.4} vpp {schematic 1.81 extracted 1.77} out {schematic 1.63 extracted 1.73}}
        burst {t_first_ns {schematic 0.30 extracted 0.36} start_spread_ps {schematic 16 extracted 17.6} energy_pj {schematic 7.9 extracted 6.8}}
    }
}

# Extraction loss of the uwb_ring block
# Written by bin/kerf loss; kerf size raises its schematic targets and scales its burst limits by it.
# Measured on the block of designs/uwb_ring.sizes, by make loss-nominal.
# Tune and burst bench logs: build/loss/schematic (schematic) and the tune bench of build/loss/nominal and the burst bench of the same run (signoff's extraction, nominal R and C at every corner).
# Wiring is the mean capacitance on nodes a, b and ring of build/loss/nominal/netlists/uwb_ring.spice.
scale 3.7219
wiring 6.231e-15
corners {
    tt {
        low {f0 {schematic 5.50241 extracted 4.39933} vpp {schematic 1.55736 extracted 1.50692} out {schematic 1.16827 extracted 1.28455}}
        high {f0 {schematic 4.58232 extracted 3.65986} vpp {schematic 1.80737 extracted 1.77349} out {schematic 1.413 extracted 1.52005}}
        burst {t_first_ns {schematic 0.277872 extracted 0.345367} start_spread_ps {schematic 12.443 extracted 15.417} energy_pj {schematic 8.81655 extracted 7.8873}}
    }
    ss {
        low {f0 {schematic 4.29187 extracted 3.55163} vpp {schematic 1.47704 extracted 1.43597} out {schematic 1.14715 extracted 1.24137}}
        high {f0 {schematic 3.55739 extracted 2.94286} vpp {schematic 1.72035 extracted 1.69099} out {schematic 1.38794 extracted 1.46745}}
        burst {t_first_ns {schematic 0.355344 extracted 0.428872} start_spread_ps {schematic 17.953 extracted 21.454} energy_pj {schematic 6.66922 extracted 5.78308}}
    }
    ff {
        low {f0 {schematic 6.95498 extracted 5.36122} vpp {schematic 1.62975 extracted 1.56938} out {schematic 1.14745 extracted 1.32154}}
        high {f0 {schematic 5.81162 extracted 4.47501} vpp {schematic 1.89083 extracted 1.85354} out {schematic 1.39071 extracted 1.5568}}
        burst {t_first_ns {schematic 0.21875 extracted 0.280459} start_spread_ps {schematic 8.53 extracted 11.224} energy_pj {schematic 11.6751 extracted 10.3042}}
    }
    sf {
        low {f0 {schematic 5.28818 extracted 4.22468} vpp {schematic 1.55833 extracted 1.51723} out {schematic 1.15663 extracted 1.29246}}
        high {f0 {schematic 4.53624 extracted 3.61892} vpp {schematic 1.78663 extracted 1.75895} out {schematic 1.35452 extracted 1.48571}}
        burst {t_first_ns {schematic 0.278537 extracted 0.345809} start_spread_ps {schematic 10.132 extracted 12.829} energy_pj {schematic 8.62032 extracted 7.8059}}
    }
    fs {
        low {f0 {schematic 5.62914 extracted 4.49941} vpp {schematic 1.54338 extracted 1.4832} out {schematic 1.16959 extracted 1.27359}}
        high {f0 {schematic 4.58786 extracted 3.66003} vpp {schematic 1.82451 extracted 1.78518} out {schematic 1.44978 extracted 1.5392}}
        burst {t_first_ns {schematic 0.279969 extracted 0.348283} start_spread_ps {schematic 14.709 extracted 18.023} energy_pj {schematic 8.98654 extracted 7.95807}}
    }
}

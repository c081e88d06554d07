# Extraction loss of the uwb_ring block
# Written by bin/kerf loss; kerf size raises its schematic targets and scales its burst limits by it.
# Measured on the block of designs/uwb_ring.sizes, by make loss.
# Tune and burst bench logs: build/loss/schematic (schematic) and the wiring bench of build/loss/wiring (extracted at each corner's own R and C).
# Wiring is the mean capacitance on nodes a, b and ring of build/loss/wiring/netlists/uwb_ring.spice.
scale 3.7219
wiring 6.231e-15
corners {
    tt {
        low {f0 {schematic 5.50241 extracted 4.41769} vpp {schematic 1.55736 extracted 1.50793} out {schematic 1.16827 extracted 1.27735}}
        high {f0 {schematic 4.58232 extracted 3.67068} vpp {schematic 1.80737 extracted 1.77363} out {schematic 1.413 extracted 1.51606}}
        burst {t_first_ns {schematic 0.277872 extracted 0.345061} start_spread_ps {schematic 12.443 extracted 15.331} energy_pj {schematic 8.81655 extracted 7.87255}}
    }
    ss {
        low {f0 {schematic 4.29187 extracted 3.20674} vpp {schematic 1.47704 extracted 1.41634} out {schematic 1.14715 extracted 1.26078}}
        high {f0 {schematic 3.55739 extracted 2.64106} vpp {schematic 1.72035 extracted 1.6807} out {schematic 1.38794 extracted 1.48604}}
        burst {t_first_ns {schematic 0.355344 extracted 0.474979} start_spread_ps {schematic 17.953 extracted 23.339} energy_pj {schematic 6.66922 extracted 5.61433}}
    }
    ff {
        low {f0 {schematic 6.95498 extracted 5.92223} vpp {schematic 1.62975 extracted 1.592} out {schematic 1.14745 extracted 1.29372}}
        high {f0 {schematic 5.81162 extracted 4.95342} vpp {schematic 1.89083 extracted 1.86769} out {schematic 1.39071 extracted 1.53166}}
        burst {t_first_ns {schematic 0.21875 extracted 0.254772} start_spread_ps {schematic 8.53 extracted 10.29} energy_pj {schematic 11.6751 extracted 10.9745}}
    }
    sf {
        low {f0 {schematic 5.28818 extracted 4.24151} vpp {schematic 1.55833 extracted 1.5183} out {schematic 1.15663 extracted 1.28644}}
        high {f0 {schematic 4.53624 extracted 3.6294} vpp {schematic 1.78663 extracted 1.75931} out {schematic 1.35452 extracted 1.48218}}
        burst {t_first_ns {schematic 0.278537 extracted 0.345524} start_spread_ps {schematic 10.132 extracted 12.784} energy_pj {schematic 8.62032 extracted 7.80155}}
    }
    fs {
        low {f0 {schematic 5.62914 extracted 4.51914} vpp {schematic 1.54338 extracted 1.48417} out {schematic 1.16959 extracted 1.26566}}
        high {f0 {schematic 4.58786 extracted 3.67097} vpp {schematic 1.82451 extracted 1.78525} out {schematic 1.44978 extracted 1.53483}}
        burst {t_first_ns {schematic 0.279969 extracted 0.347955} start_spread_ps {schematic 14.709 extracted 17.895} energy_pj {schematic 8.98654 extracted 7.94021}}
    }
}

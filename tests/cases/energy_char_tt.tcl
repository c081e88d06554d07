# kerf characterisation of corner tt
# Round figures per micron of width for the energy tests.
corner {name tt process tt vdd 1.80 temp 27}
devices {
    nfet {
        0.15 {ih 4e-04 il 5e-05 idsat 4.5e-04 ieff 2.25e-04 ilin 5e-05 vth 0.7 cg 1.0e-15 cgd 2.5e-16 cinv 1e-14 cd 5e-16 mu 60 mu_lin 150}
        0.18 {ih 3.5e-04 il 4e-05 idsat 4e-04 ieff 1.95e-04 ilin 4.5e-05 vth 0.7 cg 1.2e-15 cgd 2.5e-16 cinv 1e-14 cd 6e-16 mu 60 mu_lin 150}
    }
    pfet {
        0.15 {ih 1.3e-04 il 2e-05 idsat 1.7e-04 ieff 7.5e-05 ilin 1.2e-05 vth 0.75 cg 8e-16 cgd 7.5e-17 cinv 9e-15 cd 4e-16 mu 23 mu_lin 40}
        0.18 {ih 1.1e-04 il 6e-06 idsat 1.35e-04 ieff 5.8e-05 ilin 1.1e-05 vth 0.8 cg 9e-16 cgd 7e-17 cinv 9e-15 cd 3e-16 mu 24 mu_lin 45}
    }
    res {
        0.35 {rlen 994.94 rend 963.32 clen 3.4572e-17 cend 7.191e-17}
        0.69 {rlen 470.976 rend 525.696 clen 7.3034e-17 cend 1.51911e-16}
        1.41 {rlen 230.307 rend 277.892 clen 1.49354e-16 cend 3.10656e-16}
    }
}

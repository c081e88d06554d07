# kerf characterisation of corner ff
# Written by kerf characterise from one ngspice run; figures per micron of width, or of length for a resistor.
corner {name ff process ff vdd 1.89 temp -40 res low cap low}
devices {
    nfet {
        0.15 {ih 0.000557632 il 9.77513e-05 idsat 0.000625339 ieff 0.000327692 ilin 7.11499e-05 vth 0.737579 cg 1.16574e-15 cgd 2.56469e-16 cinv 1.0276e-14 cd 6.30575e-16 mu 72.0345 mu_lin 184.241}
        0.18 {ih 0.000511118 il 8.55139e-05 idsat 0.00058291 ieff 0.000298316 ilin 6.21073e-05 vth 0.749141 cg 1.32017e-15 cgd 2.55816e-16 cinv 9.88314e-15 cd 6.30587e-16 mu 83.4872 mu_lin 202.741}
    }
    pfet {
        0.15 {ih 0.000152386 il 2.65108e-05 idsat 0.000199472 ieff 8.94484e-05 ilin 1.43227e-05 vth 0.867508 cg 9.68535e-16 cgd 7.19582e-17 cinv 9.13612e-15 cd 4.41252e-16 mu 28.0939 mu_lin 47.1493}
        0.18 {ih 0.00014035 il 7.08524e-06 idsat 0.000175687 ieff 7.37176e-05 ilin 1.26386e-05 vth 0.901717 cg 1.08423e-15 cgd 7.06085e-17 cinv 8.87231e-15 cd 4.41546e-16 mu 30.6249 mu_lin 53.2367}
    }
    res {
        0.35 {rlen 852.57 rend 853.12 clen 2.70588e-17 cend 5.62828e-17}
        0.69 {rlen 396.296 rend 460.806 clen 5.82133e-17 cend 1.21083e-16}
        1.41 {rlen 192.194 rend 242.224 clen 1.20032e-16 cend 2.49667e-16}
    }
}

# kerf characterisation of corner ss
# Written by kerf characterise from one ngspice run; figures per micron of width.
corner {name ss process ss vdd 1.71 temp 85}
devices {
    nfet {
        0.15 {ih 0.000309426 il 3.01537e-05 idsat 0.000346273 ieff 0.00016979 ilin 3.93504e-05 vth 0.701393 cg 1.11816e-15 cgd 2.43308e-16 cinv 9.93511e-15 cd 7.81588e-16 mu 50.3984 mu_lin 120.803}
        0.18 {ih 0.000269936 il 2.44732e-05 idsat 0.000297238 ieff 0.000147205 ilin 3.40911e-05 vth 0.684841 cg 1.2695e-15 cgd 2.42692e-16 cinv 9.58113e-15 cd 7.81619e-16 mu 52.6291 mu_lin 128.073}
    }
    pfet {
        0.15 {ih 0.000110828 il 1.40727e-05 idsat 0.000138663 ieff 6.24503e-05 ilin 1.06307e-05 vth 0.675382 cg 9.32121e-16 cgd 8.05248e-17 cinv 8.97343e-15 cd 5.15126e-16 mu 19.5046 mu_lin 35.202}
        0.18 {ih 9.151e-05 il 5.36309e-06 idsat 0.00010902 ieff 4.84365e-05 ilin 9.15953e-06 vth 0.722757 cg 1.03797e-15 cgd 7.39139e-17 cinv 8.71022e-15 cd 5.16159e-16 mu 20.5399 mu_lin 39.3425}
    }
    res {
        0.35 {rlen 994.767 rend 947.253 clen 3.57383e-17 cend 7.43347e-17}
        0.69 {rlen 479.123 rend 522.447 clen 7.42e-17 cend 1.54336e-16}
        1.41 {rlen 236.186 rend 277.805 clen 1.5052e-16 cend 3.13082e-16}
    }
}

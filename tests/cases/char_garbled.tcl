# kerf characterisation of corner tt
# Written by kerf characterise from one ngspice run; figures per micron of width.
corner {name tt process tt vdd 1.80 temp 27}
devices {
    nfet {
        0.15 {ih 0.000418818 il 5.49088e-05 idsat 0.000469283 ieff 0.000236863 ilin 5.24649e-05 vth 0.716392 cg 1.14138e-15 cgd 2.49437e-16 cinv 1.01026e-14 cd 7.08211e-16 mu 59.9019 mu_lin 147.171}
        0.18 {ih 0.000368131 il 4.10086e-05 idsat 0.000405301 ieff 0.00020457 ilin 4.53904e-05 vth 0.70713 cg 1.29412e-15 cgd 2.488e-16 cinv 9.72888e-15 cd 7.0823e-16 mu 63.3789 mu_lin 157.284}
    }
    pfet {
        0.15 {ih 0.000133858 il 1.92129e-05 idsat 0.000171283 ieff 7.65355e-05 ilin 1.23598e-05 vth 0.755768 cg 9.48521e-16 cgd 7.49827e-17 cinv 9.05552e-15 cd 4.80322e-16 mu 23.2529 mu_lin 40.1741}
        0.18 {ih 0.000112238 il 5.79896e-06 idsat 0.000135444 ieff 5.90185e-05 ilin 1.07126e-05 vth 0.802074 cg 1.05823e-15 cgd 7.08471e-17

# Ring topology with feedback PMOS, for path and sweep tests
ports {VDD VSS VCTRL}
devices {
    s1_p  {kind pfet d a    g ring  s VDD  b VDD}
    s1_n  {kind nfet d a    g ring  s VSS  b VSS}
    s2_p  {kind pfet d b    g a     s VDD  b VDD}
    s2_n  {kind nfet d b    g a     s VSS  b VSS}
    s3_p  {kind pfet d ring g b     s VDD  b VDD}
    s3_n  {kind nfet d ring g b     s VSS  b VSS}
    fb1   {kind pfet d f1   g VCTRL s ring b VDD}
    sw1_n {kind nfet d a    g VDD   s f1   b VSS}
    fb2   {kind pfet d a    g VCTRL s b    b VDD}
    fb3   {kind pfet d b    g VCTRL s ring b VDD}
}

# Plain ring with a four-stage buffer, for the taper tests
ports {VDD VSS OUT}
devices {
    s1_p   {kind pfet d a    g ring s VDD b VDD}
    s1_n   {kind nfet d a    g ring s VSS b VSS}
    s2_p   {kind pfet d b    g a    s VDD b VDD}
    s2_n   {kind nfet d b    g a    s VSS b VSS}
    s3_p   {kind pfet d ring g b    s VDD b VDD}
    s3_n   {kind nfet d ring g b    s VSS b VSS}
    buf1_p {kind pfet d buf  g ring s VDD b VDD}
    buf1_n {kind nfet d buf  g ring s VSS b VSS}
    buf2_p {kind pfet d buf2 g buf  s VDD b VDD}
    buf2_n {kind nfet d buf2 g buf  s VSS b VSS}
    buf3_p {kind pfet d buf3 g buf2 s VDD b VDD}
    buf3_n {kind nfet d buf3 g buf2 s VSS b VSS}
    buf4_p {kind pfet d OUT  g buf3 s VDD b VDD}
    buf4_n {kind nfet d OUT  g buf3 s VSS b VSS}
}
stages {
    a    {in ring up s1_p down s1_n}
    b    {in a    up s2_p down s2_n}
    ring {in b    up s3_p down s3_n}
}
buffer {
    buf  {in ring up buf1_p down buf1_n}
    buf2 {in buf  up buf2_p down buf2_n}
    buf3 {in buf2 up buf3_p down buf3_n}
    OUT  {in buf3 up buf4_p down buf4_n}
}
lengths {
    s1_p 0.15 s1_n 0.15 s2_p 0.15 s2_n 0.15 s3_p 0.15 s3_n 0.15
    buf1_p 0.18 buf1_n 0.15 buf2_p 0.15 buf2_n 0.15
    buf3_p 0.18 buf3_n 0.15 buf4_p 0.15 buf4_n 0.15
}
buffer_input 0.2

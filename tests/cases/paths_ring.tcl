# Three-inverter ring topology, for path tests
ports {VDD VSS}
devices {
    s1_p {kind pfet d a    g ring s VDD b VDD}
    s1_n {kind nfet d a    g ring s VSS b VSS}
    s2_p {kind pfet d b    g a    s VDD b VDD}
    s2_n {kind nfet d b    g a    s VSS b VSS}
    s3_p {kind pfet d ring g b    s VDD b VDD}
    s3_n {kind nfet d ring g b    s VSS b VSS}
}

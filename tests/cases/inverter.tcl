# inverter topology, for reader tests
ports {VDD VSS IN OUT}
devices {
    p1 {kind pfet d OUT g IN s VDD b VDD}
    n1 {kind nfet d OUT g IN s VSS b VSS}
}

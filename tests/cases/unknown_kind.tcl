# inverter topology with a device of an unknown kind
ports {VDD VSS IN OUT}
devices {
    p1 {kind jfet d OUT g IN s VDD b VDD}
    n1 {kind nfet d OUT g IN s VSS b VSS}
}

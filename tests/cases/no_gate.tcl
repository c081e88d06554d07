# inverter topology with a device that has no gate
ports {VDD VSS IN OUT}
devices {
    p1 {kind pfet d OUT s VDD b VDD}
    n1 {kind nfet d OUT g IN s VSS b VSS}
}

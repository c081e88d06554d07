# Inverter topology for the energy tests
ports {VDD VSS EN VCTRL OUT}
devices {
    inv_p {kind pfet d OUT  g x        s VDD b VDD}
    inv_n {kind nfet d OUT  g x        s VSS b VSS}
    hold  {kind nfet d OUT  g EN       s VSS b VSS}
    pass  {kind pfet d x    g en_dly_b s OUT b VDD}
    tail  {kind nfet d dly1 g dly2     s VSS b VSS}
}

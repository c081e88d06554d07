# Topology with two devices that differ only in their drain net, for the net naming tests
ports {VDD VSS EN OUT}
devices {
    left   {kind pfet d x   g EN s VDD b VDD}
    right  {kind pfet d y   g EN s VDD b VDD}
    load_x {kind nfet d OUT g x  s VSS b VSS}
    load_y {kind nfet d OUT g y  s VSS b VSS}
}

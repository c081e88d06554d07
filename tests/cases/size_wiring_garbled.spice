* Extracted ring nodes with a capacitor value in engineering notation
.subckt ring_wiring VDD VSS EN
Cw0 a VSS 1e-15
Cw1 b VSS 2f
Cw2 ring VSS 3e-15
.ends

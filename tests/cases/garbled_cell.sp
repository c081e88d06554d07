* Stand-in block with a broken element line
.subckt uwb_ring VDD VSS EN VCTRL OUT
Rbroken VDD
.ends

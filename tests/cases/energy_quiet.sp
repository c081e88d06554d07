* energy test ring, a few extracted capacitors
.subckt uwb_ring VDD VSS EN VCTRL OUT
C3 VDD VSS 5e-14
C4 EN__n4 dly1__n5 2e-15
.ends uwb_ring

* energy test ring, a few extracted capacitors
.subckt uwb_ring VDD VSS EN VCTRL OUT
C0 a__n0 VSS 2e-15
C1 ring__n1 b__n2 1.5e-15
C2 OUT__n3 VDD 1.395e-15
C3 VDD VSS 5e-14
C4 EN__n4 dly1__n5 2e-15
.ends uwb_ring

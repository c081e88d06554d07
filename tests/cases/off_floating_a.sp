* Stand-in block whose a node sits at 1.5 V with EN low
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bleak VDD VSS I = 1e-9
Ba a VSS V = 1.5
.ends

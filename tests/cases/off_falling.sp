* Stand-in block drawing less supply current as VCTRL rises
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bleak VDD VSS I = 50e-9 - 40e-9 * V(VCTRL) / 1.8
.ends

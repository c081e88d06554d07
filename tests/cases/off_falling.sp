* Stand-in block drawing less supply current and sagging a less as VCTRL rises
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bleak VDD VSS I = 50e-9 - 40e-9 * V(VCTRL) / 1.8
Ba a VSS V = V(VDD) - 0.03 + 0.02 * V(VCTRL) / 1.8
.ends

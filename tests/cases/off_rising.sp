* Stand-in block drawing more supply current and sagging a as VCTRL rises
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bleak VDD VSS I = 10e-9 + 40e-9 * V(VCTRL) / 1.8
Ba a VSS V = V(VDD) - 0.01 - 0.02 * V(VCTRL) / 1.8
.ends

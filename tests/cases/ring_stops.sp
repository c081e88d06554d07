* Stand-in ring that stops near VCTRL = 0.6 V and swings less with VCTRL
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bring ring VSS V = 0.9 + (0.3 + 0.2 * V(VCTRL)) * (abs(V(VCTRL) - 0.6) > 0.05 ? 1 : 0) * sin(2 * pi * 4e9 * time)
Bout OUT VSS V = 0.9 + 0.5 * sin(2 * pi * 4e9 * time)
.ends

* Stand-in ring, frequency rising with VCTRL
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bring ring VSS V = 0.9 + 0.7 * sin(2 * pi * (3e9 + 1e9 * V(VCTRL)) * time)
Bout OUT VSS V = V(ring)
.ends

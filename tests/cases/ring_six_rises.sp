* Stand-in ring with six rising mid-supply crossings in the 6 ns run
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bring ring VSS V = 0.9 - 0.7 * cos(2 * pi * 0.95e9 * time)
Bout OUT VSS V = V(ring)
.ends

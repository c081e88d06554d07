* Stand-in ring with seven rising mid-supply crossings in the 6 ns run
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bring ring VSS V = 0.9 - 0.7 * cos(2 * pi * 1.12e9 * time)
Bout OUT VSS V = V(ring)
.ends

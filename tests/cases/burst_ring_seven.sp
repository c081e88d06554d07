* Stand-in ring with seven rising mid-supply crossings in the 4 ns period run
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bring ring VSS V = 0.9 - 0.7 * cos(2 * pi * 1.7e9 * time)
Bcharge VSS x I = (V(EN) - V(x)) / 1k
Cx x VSS 144.27f
Bout OUT VSS V = V(VDD) - V(x)
.ends

* Stand-in block with 2 nA into VCTRL per volt and 2 fC onto VCTRL each burst
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bring ring VSS V = 0.9 + 0.7 * sin(2 * pi * 4e9 * time)
Rpin VCTRL VSS 500meg
Binject VSS VCTRL I = 1u * V(EN) / V(VDD)
Ccouple VCTRL EN 1f
Bout OUT VSS V = V(VDD) - V(EN)
.ends

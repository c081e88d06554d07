* Stand-in block whose ring runs at 4 GHz while OUT stays above mid-supply
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bring ring VSS V = 0.9 - 0.7 * cos(2 * pi * 4e9 * time)
Bout OUT VSS V = V(VDD) - 0.2 * V(EN) / V(VDD)
.ends

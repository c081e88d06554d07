* Stand-in block with OUT falling an RC delay after EN, the delay set by VCTRL
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bring ring VSS V = 0.9 + 0.7 * sin(2 * pi * 4e9 * time)
Bcharge VSS x I = (V(EN) - V(x)) / (1k + 1k * V(VCTRL))
Cx x VSS 100f
Bout OUT VSS V = V(VDD) - V(x)
.ends

* Stand-in block drawing 1 mA from VDD at 1.8 V, with OUT falling 100 ps after EN
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bring ring VSS V = 0.9 + 0.7 * sin(2 * pi * 4e9 * time)
Rload VDD VSS 1.8k
Bcharge VSS x I = (V(EN) - V(x)) / 1k
Cx x VSS 144.27f
Bout OUT VSS V = V(VDD) - V(x)
.ends

* Stand-in block whose ring rests at VDD, with OUT falling 100 ps after EN
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bring ring VSS V = V(VDD)
Bcharge VSS x I = (V(EN) - V(x)) / 1k
Cx x VSS 144.27f
Bout OUT VSS V = V(VDD) - V(x)
.ends

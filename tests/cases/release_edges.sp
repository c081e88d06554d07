* Stand-in block with OUT falling at 0.4 ns and the switch release at 0.5 ns and 0.6 ns
.subckt uwb_ring VDD VSS EN VCTRL OUT
Vout OUT VSS pwl(0 1.8 390p 1.8 410p 0)
Vdlyb en_dly_b VSS pwl(0 1.8 490p 1.8 510p 0)
Vdly en_dly VSS pwl(0 0 590p 0 610p 1.8)
.ends

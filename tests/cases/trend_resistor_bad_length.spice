** trend case: a resistor length that is an expression
.subckt trend_cell VDD VSS EN VCTRL OUT
Xfb1 ring f1 VSS sky130_fd_pr__res_high_po_0p35 L='lfb*2' mult=1 m=1
.ends

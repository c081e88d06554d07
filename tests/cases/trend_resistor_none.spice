** trend case: no resistor
.subckt trend_cell VDD VSS EN VCTRL OUT
Xs3_n ring b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 mult=1 m=1
.ends

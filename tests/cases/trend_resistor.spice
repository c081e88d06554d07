** trend case: one resistor feedback path
.subckt trend_cell VDD VSS EN VCTRL OUT
*.PININFO VDD:B VSS:B EN:I VCTRL:I OUT:O
Xs3_n ring b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
Xfb1 ring f1 VSS sky130_fd_pr__res_high_po_0p35 L=1.2 mult=1 m=1
Xfb2 a f2 VSS sky130_fd_pr__res_high_po_0p69
+ L=0.75 mult=1 m=1
Xsw1_n a en_dly f1 VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 mult=1 m=1
.ends

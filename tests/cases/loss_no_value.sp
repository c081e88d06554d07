* Ring with a resistor line without its value
.subckt ring VDD VSS
X0 a__d ring__g VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 a__d ring__g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 a__d a__g 100
R1 ring__d ring__g
.ends

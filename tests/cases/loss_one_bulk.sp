* Ring with one supply resistor, on a bulk terminal
.subckt ring VDD VSS
X0 a__d ring__g VDD__s VDD__w sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 a__d ring__g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 b__d a__g VDD__s VDD__w sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 b__d a__g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 ring__d b__g VDD__s VDD__w sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 ring__d b__g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 a__d a__g 100
R1 b__d b__g 100
R2 ring__d ring__g 100
R3 VDD VDD__w 4
C0 a__d VSS 1e-15
.ends

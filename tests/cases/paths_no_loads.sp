* Ring with no load on node a
.subckt ring VDD VSS
X0 a__d ring__g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 a__d ring__g2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 ring__d b__g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 ring__d b__g2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 a__d a__near 100
R1 a__d a__far 500
R2 a__d a__n 100
R3 b__d b__g1 100
R4 b__d b__g2 100
R5 ring__d ring__g1 100
R6 ring__d ring__g2 100
.ends

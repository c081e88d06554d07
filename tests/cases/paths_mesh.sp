* Ring with a resistor mesh on node a
.subckt ring VDD VSS
X0 a__p1 ring__g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 VDD ring__g3 a__p2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 a__n1 ring__g2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 b__p1 a__g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 VDD a__g2 b__p2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 b__n1 a__g3 VSS VSS sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
X6 ring__p1 b__g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 VSS b__g2 ring__n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 a__p1 a__m 100
R1 a__p2 a__m 100
R2 a__n1 a__m 80
R3 a__m a__g1 200
R4 a__m a__g2 300
R5 a__g1 a__g2 400
R6 a__m a__g3 150
R7 b__p1 b 120
R8 b__p2 b 80
R9 b__n1 b 60
R10 b b__g1 90
R11 b b__g2 70
R12 ring__p1 ring 40
R13 ring__n1 ring 60
R14 ring ring__g1 110
R15 ring ring__g3 130
R16 ring ring__g2 90
C0 a__m VSS 1e-15
C1 b VSS 1e-15
.ends

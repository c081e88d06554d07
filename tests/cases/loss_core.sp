* Ring with resistors of every group
.subckt ring VDD VSS EN
X0 a__d1 ring__g1 VDD__s1 VDD__w1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 VSS__s1 ring__g2 a__d2 VSS__w1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 b__d1 a__g1 VDD__s2 VDD__w1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 b__d2 a__g2 foot__d VSS__w1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 foot__s EN__g VSS__s2 VSS__w2 sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
X5 ring b__g1 VDD__s3 VDD__w2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 ring__d b__g2 VSS__s3 VSS__w2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 a__d1 a__m 100
R1 a__d2 a__m 100
R2 a__m a__g1 200
R3  a__m   a__g2   300   
R4 b__d1 b__d2 50
R5 b__d1 b__m 40
R6 b__m b__n 70
R7 b__n b__g1 90
R8 b__n b__g2
+ 110
R9 ring ring__g1 60
R10 ring__d ring__m 80
R11 ring__m ring__g2 80
R12 VDD VDD__s1 1.5
R13 VDD VDD__w1 2.5
R14 VDD VDD__m 0.5
R15 VDD__m VDD__s2 1.5
R16 VSS VSS__s1 1.2
R17 VSS VSS__w2 3
R18 VSS__s2 VSS__w1 2
R19 foot__d foot__s 20
R20 EN EN__g 15
R21 foot__s VSS__s2 5
C0 a__m VSS 1e-15
C1 ring VDD 2e-15
C2 b__n foot__d 1e-16
.ends

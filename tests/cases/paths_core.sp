* Core of the uwb_ring stages, one finger a device
.subckt uwb_ring VDD VSS EN VCTRL OUT
X0 a__d ring__g1 s1_bot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 b__d a__g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 VSS a__g2 b__d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 ring__p b__g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 ring__n b__g2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 a__d a__g1 100
R1 a__d a__g2 200
R2 b__d b__g1 300
R3 b__d b__g2 400
R4 ring__p ring 50
R5 ring__n ring 70
R6 ring ring__g1 30
.ends

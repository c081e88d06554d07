* Extracted ring nodes with coupling capacitors
.subckt ring_wiring VDD VSS EN
Cw0 a VSS 1e-15
Cw1 a__label0xn1 VDD 2e-15
Cw2 b__a_3210_622n13 ring__label1xn13 3e-15
Cw3 EN ring__label1xn20 4e-15
Cw4 ab VSS 9e-15
Cw5 a_1 VSS 9e-15
Cw6 EN VDD 9e-15
R0 a a__label0xn1 10.5
Xs1_p a ring VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
.ends

* energy test inverter, extracted by hand
.subckt tiny VDD VSS EN VCTRL OUT
X0 OUT__d0 x__g0 VDD__s0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 OUT__d1 x__g1 VSS__s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 OUT__d0 VSS 1e-15
C1 x__g0 OUT__d1 5e-16
C2 VDD VSS 1e-14
C3 EN__g2 x__g1 2.5e-16
C4 dly1 en_dly__w0 3e-15
C5 OUT__d1
+ 0 2e-16
C6 VCTRL__g3 0 4e-15
R0 OUT__d0 OUT__d1 10
.ends tiny

* Fingers of loss_nets_twin.tcl with x labelled, so the other pair names y
.subckt twin VDD VSS EN OUT
X0 x__t1 EN__t1 VDD__t1 VDD__t2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 OUT__t1 x__t2 VSS__t1 VSS__t2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 a_10_20__t1 EN__t3 VDD__t3 VDD__t4 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 OUT__t2 a_10_20__t2 VSS__t3 VSS__t4 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 x__t1 x__t2 20
R1 a_10_20__t1 a_10_20__t2 30
.ends

* Fingers of loss_nets_twin.tcl whose unlabelled net can take the name x or y
.subckt twin VDD VSS EN OUT
X0 a_10_20__t1 EN__t1 VDD__t1 VDD__t2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 OUT__t1 a_10_20__t2 VSS__t1 VSS__t2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 a_10_20__t1 a_10_20__t2 30
.ends

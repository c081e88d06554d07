* Lumped extraction of the block of loss_nets_block.sp, for the stand-in Magic of the layer tests
.subckt uwb_ring_flat VDD VSS EN VCTRL OUT a ring
X0 a_150_498 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 a_150_498 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 a_358_498 a_150_498 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 a_358_498 a_150_498 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 a_567_1014 a_358_498 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 a_567_1014 a_358_498 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 a_872_482 a_567_1014 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 a_872_482 a_567_1014 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 a ring VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 a_1078_162 ring a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 a_1078_162 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X11 a EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X12 a_2826_482 a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X13 a_2826_482 a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X14 ring a_2826_482 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X15 ring a_2826_482 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X16 ring VCTRL a_2118_482 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X17 a a_872_482 a_2118_482 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X18 a a_567_1014 a_2118_482 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X19 a_2737_1014 VCTRL a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X20 a_2826_482 a_872_482 a_2737_1014 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X21 a_2737_1014 a_567_1014 a_2826_482 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X22 a_3943_1014 VCTRL a_2826_482 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X23 ring a_872_482 a_3943_1014 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X24 ring a_567_1014 a_3943_1014 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X25 a_5434_254 ring VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X26 a_5434_254 ring VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X27 OUT a_5434_254 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X28 VSS a_5434_254 OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 EN VSS 1f
C1 OUT VSS 2f
C2 VCTRL VSS 3f
C3 VDD VSS 1f
C4 a VSS 2f
C5 a_1078_162 VSS 3f
C6 a_150_498 VSS 1f
C7 a_2118_482 VSS 2f
C8 a_2737_1014 VSS 3f
C9 a_2826_482 VSS 1f
C10 a_358_498 VSS 2f
C11 a_3943_1014 VSS 3f
C12 a_5434_254 VSS 1f
C13 a_567_1014 VSS 2f
C14 a_872_482 VSS 3f
C15 ring VSS 1f
.ends

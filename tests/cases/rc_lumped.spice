* Hand-made lumped extraction for the rc tests: ring drives OUT
.subckt uwb_ring_flat VDD VSS EN VCTRL OUT
X0 ring EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 OUT ring VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
C0 ring VSS 2f
C1 ring OUT 1f
C2 OUT VSS 3f
C3 VCTRL VSS 0.5f
C4 EN ring 0
.ends

* Hand-made resistive extraction for the rc tests: the lumped case with
* ring in two pieces weighted 1 to 3, and one piece to VDD as if it were the substrate
.subckt uwb_ring_flat VDD VSS EN VCTRL OUT ring
X0 ring.t0 EN.t0 VSS.t0 VSS.t1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 OUT.t0 ring.t1 VDD.t0 VDD.t0 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
R0 ring ring.n0 10
R1 ring.n0 ring.t0 20
R2 ring.n0 ring.t1 30
R3 OUT OUT.t0 5
R4 EN EN.t0 1
R5 VSS VSS.t0 1
R6 VSS.t0 VSS.t1 1
R7 VDD VDD.t0 1
R8 VCTRL VCTRL.n0 2
C0 ring OUT 1f
C1 ring.t0 VSS 1f $ **FLOATING
C2 ring.t1 VSS 3f $ **FLOATING
C3 OUT.t0 VSS 4f $ **FLOATING
C4 VCTRL.n0 VDD 0.5f $ **FLOATING
.ends

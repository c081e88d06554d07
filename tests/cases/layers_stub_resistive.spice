* Resistive extraction of the block of loss_nets_block.sp, for the stand-in Magic of the layer tests
.subckt uwb_ring_flat VDD VSS EN VCTRL OUT a ring
X0 a_150_498.t1 EN.t1 VDD.t1 VDD.t2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 a_150_498.t2 EN.t2 VSS.t1 VSS.t2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 a_358_498.t1 a_150_498.t3 VDD.t3 VDD.t4 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 a_358_498.t2 a_150_498.t4 VSS.t3 VSS.t4 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 a_567_1014.t1 a_358_498.t3 VDD.t5 VDD.t6 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 a_567_1014.t2 a_358_498.t4 VSS.t5 VSS.t6 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 a_872_482.t1 a_567_1014.t3 VDD.t7 VDD.t8 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 a_872_482.t2 a_567_1014.t4 VSS.t7 VSS.t8 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 a.t1 ring.t1 VDD.t9 VDD.t10 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 a_1078_162.t1 ring.t2 a.t2 VSS.t9 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 a_1078_162.t2 EN.t3 VSS.t10 VSS.t11 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X11 a.t3 EN.t4 VDD.t11 VDD.t12 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X12 a_2826_482.t1 a.t4 VDD.t13 VDD.t14 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X13 a_2826_482.t2 a.t5 VSS.t12 VSS.t13 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X14 ring.t3 a_2826_482.t3 VDD.t15 VDD.t16 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X15 ring.t4 a_2826_482.t4 VSS.t14 VSS.t15 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X16 ring.t5 VCTRL.t1 a_2118_482.t1 VDD.t17 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X17 a.t6 a_872_482.t3 a_2118_482.t2 VSS.t16 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X18 a.t7 a_567_1014.t5 a_2118_482.t3 VDD.t18 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X19 a_2737_1014.t1 VCTRL.t2 a.t8 VDD.t19 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X20 a_2826_482.t5 a_872_482.t4 a_2737_1014.t2 VSS.t17 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X21 a_2737_1014.t3 a_567_1014.t6 a_2826_482.t6 VDD.t20 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X22 a_3943_1014.t1 VCTRL.t3 a_2826_482.t7 VDD.t21 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X23 ring.t6 a_872_482.t5 a_3943_1014.t2 VSS.t18 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X24 ring.t7 a_567_1014.t7 a_3943_1014.t3 VDD.t22 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X25 a_5434_254.t1 ring.t8 VDD.t23 VDD.t24 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X26 a_5434_254.t2 ring.t9 VSS.t19 VSS.t20 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X27 OUT.t1 a_5434_254.t3 VDD.t25 VDD.t26 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X28 VSS.t21 a_5434_254.t4 OUT.t2 VSS.t22 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 EN EN.t1 10
R1 EN EN.t2 11
R2 EN EN.t3 12
R3 EN EN.t4 13
R4 OUT OUT.t1 14
R5 OUT OUT.t2 15
R6 VCTRL VCTRL.t1 16
R7 VCTRL VCTRL.t2 10
R8 VCTRL VCTRL.t3 11
R9 VDD VDD.t1 12
R10 VDD VDD.t10 13
R11 VDD VDD.t11 14
R12 VDD VDD.t12 15
R13 VDD VDD.t13 16
R14 VDD VDD.t14 10
R15 VDD VDD.t15 11
R16 VDD VDD.t16 12
R17 VDD VDD.t17 13
R18 VDD VDD.t18 14
R19 VDD VDD.t19 15
R20 VDD VDD.t2 16
R21 VDD VDD.t20 10
R22 VDD VDD.t21 11
R23 VDD VDD.t22 12
R24 VDD VDD.t23 13
R25 VDD VDD.t24 14
R26 VDD VDD.t25 15
R27 VDD VDD.t26 16
R28 VDD VDD.t3 10
R29 VDD VDD.t4 11
R30 VDD VDD.t5 12
R31 VDD VDD.t6 13
R32 VDD VDD.t7 14
R33 VDD VDD.t8 15
R34 VDD VDD.t9 16
R35 VSS VSS.t1 10
R36 VSS VSS.t10 11
R37 VSS VSS.t11 12
R38 VSS VSS.t12 13
R39 VSS VSS.t13 14
R40 VSS VSS.t14 15
R41 VSS VSS.t15 16
R42 VSS VSS.t16 10
R43 VSS VSS.t17 11
R44 VSS VSS.t18 12
R45 VSS VSS.t19 13
R46 VSS VSS.t2 14
R47 VSS VSS.t20 15
R48 VSS VSS.t21 16
R49 VSS VSS.t22 10
R50 VSS VSS.t3 11
R51 VSS VSS.t4 12
R52 VSS VSS.t5 13
R53 VSS VSS.t6 14
R54 VSS VSS.t7 15
R55 VSS VSS.t8 16
R56 VSS VSS.t9 10
R57 a a.t1 11
R58 a a.t2 12
R59 a a.t3 13
R60 a a.t4 14
R61 a a.t5 15
R62 a a.t6 16
R63 a a.t7 10
R64 a a.t8 11
R65 a_1078_162 a_1078_162.t1 12
R66 a_1078_162 a_1078_162.t2 13
R67 a_150_498 a_150_498.t1 14
R68 a_150_498 a_150_498.t2 15
R69 a_150_498 a_150_498.t3 16
R70 a_150_498 a_150_498.t4 10
R71 a_2118_482 a_2118_482.t1 11
R72 a_2118_482 a_2118_482.t2 12
R73 a_2118_482 a_2118_482.t3 13
R74 a_2737_1014 a_2737_1014.t1 14
R75 a_2737_1014 a_2737_1014.t2 15
R76 a_2737_1014 a_2737_1014.t3 16
R77 a_2826_482 a_2826_482.t1 10
R78 a_2826_482 a_2826_482.t2 11
R79 a_2826_482 a_2826_482.t3 12
R80 a_2826_482 a_2826_482.t4 13
R81 a_2826_482 a_2826_482.t5 14
R82 a_2826_482 a_2826_482.t6 15
R83 a_2826_482 a_2826_482.t7 16
R84 a_358_498 a_358_498.t1 10
R85 a_358_498 a_358_498.t2 11
R86 a_358_498 a_358_498.t3 12
R87 a_358_498 a_358_498.t4 13
R88 a_3943_1014 a_3943_1014.t1 14
R89 a_3943_1014 a_3943_1014.t2 15
R90 a_3943_1014 a_3943_1014.t3 16
R91 a_5434_254 a_5434_254.t1 10
R92 a_5434_254 a_5434_254.t2 11
R93 a_5434_254 a_5434_254.t3 12
R94 a_5434_254 a_5434_254.t4 13
R95 a_567_1014 a_567_1014.t1 14
R96 a_567_1014 a_567_1014.t2 15
R97 a_567_1014 a_567_1014.t3 16
R98 a_567_1014 a_567_1014.t4 10
R99 a_567_1014 a_567_1014.t5 11
R100 a_567_1014 a_567_1014.t6 12
R101 a_567_1014 a_567_1014.t7 13
R102 a_872_482 a_872_482.t1 14
R103 a_872_482 a_872_482.t2 15
R104 a_872_482 a_872_482.t3 16
R105 a_872_482 a_872_482.t4 10
R106 a_872_482 a_872_482.t5 11
R107 ring ring.t1 12
R108 ring ring.t2 13
R109 ring ring.t3 14
R110 ring ring.t4 15
R111 ring ring.t5 16
R112 ring ring.t6 10
R113 ring ring.t7 11
R114 ring ring.t8 12
R115 ring ring.t9 13
C0 EN.t1 VSS 0.1f $ **FLOATING
C1 EN.t2 VSS 0.1f $ **FLOATING
C2 EN.t3 VSS 0.1f $ **FLOATING
C3 EN.t4 VSS 0.1f $ **FLOATING
C4 OUT.t1 VSS 0.1f $ **FLOATING
C5 OUT.t2 VSS 0.1f $ **FLOATING
C6 VCTRL.t1 VSS 0.1f $ **FLOATING
C7 VCTRL.t2 VSS 0.1f $ **FLOATING
C8 VCTRL.t3 VSS 0.1f $ **FLOATING
C9 VDD.t1 VSS 0.1f $ **FLOATING
C10 VDD.t10 VSS 0.1f $ **FLOATING
C11 VDD.t11 VSS 0.1f $ **FLOATING
C12 VDD.t12 VSS 0.1f $ **FLOATING
C13 VDD.t13 VSS 0.1f $ **FLOATING
C14 VDD.t14 VSS 0.1f $ **FLOATING
C15 VDD.t15 VSS 0.1f $ **FLOATING
C16 VDD.t16 VSS 0.1f $ **FLOATING
C17 VDD.t17 VSS 0.1f $ **FLOATING
C18 VDD.t18 VSS 0.1f $ **FLOATING
C19 VDD.t19 VSS 0.1f $ **FLOATING
C20 VDD.t2 VSS 0.1f $ **FLOATING
C21 VDD.t20 VSS 0.1f $ **FLOATING
C22 VDD.t21 VSS 0.1f $ **FLOATING
C23 VDD.t22 VSS 0.1f $ **FLOATING
C24 VDD.t23 VSS 0.1f $ **FLOATING
C25 VDD.t24 VSS 0.1f $ **FLOATING
C26 VDD.t25 VSS 0.1f $ **FLOATING
C27 VDD.t26 VSS 0.1f $ **FLOATING
C28 VDD.t3 VSS 0.1f $ **FLOATING
C29 VDD.t4 VSS 0.1f $ **FLOATING
C30 VDD.t5 VSS 0.1f $ **FLOATING
C31 VDD.t6 VSS 0.1f $ **FLOATING
C32 VDD.t7 VSS 0.1f $ **FLOATING
C33 VDD.t8 VSS 0.1f $ **FLOATING
C34 VDD.t9 VSS 0.1f $ **FLOATING
C35 a.t1 VSS 0.1f $ **FLOATING
C36 a.t2 VSS 0.1f $ **FLOATING
C37 a.t3 VSS 0.1f $ **FLOATING
C38 a.t4 VSS 0.1f $ **FLOATING
C39 a.t5 VSS 0.1f $ **FLOATING
C40 a.t6 VSS 0.1f $ **FLOATING
C41 a.t7 VSS 0.1f $ **FLOATING
C42 a.t8 VSS 0.1f $ **FLOATING
C43 a_1078_162.t1 VSS 0.1f $ **FLOATING
C44 a_1078_162.t2 VSS 0.1f $ **FLOATING
C45 a_150_498.t1 VSS 0.1f $ **FLOATING
C46 a_150_498.t2 VSS 0.1f $ **FLOATING
C47 a_150_498.t3 VSS 0.1f $ **FLOATING
C48 a_150_498.t4 VSS 0.1f $ **FLOATING
C49 a_2118_482.t1 VSS 0.1f $ **FLOATING
C50 a_2118_482.t2 VSS 0.1f $ **FLOATING
C51 a_2118_482.t3 VSS 0.1f $ **FLOATING
C52 a_2737_1014.t1 VSS 0.1f $ **FLOATING
C53 a_2737_1014.t2 VSS 0.1f $ **FLOATING
C54 a_2737_1014.t3 VSS 0.1f $ **FLOATING
C55 a_2826_482.t1 VSS 0.1f $ **FLOATING
C56 a_2826_482.t2 VSS 0.1f $ **FLOATING
C57 a_2826_482.t3 VSS 0.1f $ **FLOATING
C58 a_2826_482.t4 VSS 0.1f $ **FLOATING
C59 a_2826_482.t5 VSS 0.1f $ **FLOATING
C60 a_2826_482.t6 VSS 0.1f $ **FLOATING
C61 a_2826_482.t7 VSS 0.1f $ **FLOATING
C62 a_358_498.t1 VSS 0.1f $ **FLOATING
C63 a_358_498.t2 VSS 0.1f $ **FLOATING
C64 a_358_498.t3 VSS 0.1f $ **FLOATING
C65 a_358_498.t4 VSS 0.1f $ **FLOATING
C66 a_3943_1014.t1 VSS 0.1f $ **FLOATING
C67 a_3943_1014.t2 VSS 0.1f $ **FLOATING
C68 a_3943_1014.t3 VSS 0.1f $ **FLOATING
C69 a_5434_254.t1 VSS 0.1f $ **FLOATING
C70 a_5434_254.t2 VSS 0.1f $ **FLOATING
C71 a_5434_254.t3 VSS 0.1f $ **FLOATING
C72 a_5434_254.t4 VSS 0.1f $ **FLOATING
C73 a_567_1014.t1 VSS 0.1f $ **FLOATING
C74 a_567_1014.t2 VSS 0.1f $ **FLOATING
C75 a_567_1014.t3 VSS 0.1f $ **FLOATING
C76 a_567_1014.t4 VSS 0.1f $ **FLOATING
C77 a_567_1014.t5 VSS 0.1f $ **FLOATING
C78 a_567_1014.t6 VSS 0.1f $ **FLOATING
C79 a_567_1014.t7 VSS 0.1f $ **FLOATING
C80 a_872_482.t1 VSS 0.1f $ **FLOATING
C81 a_872_482.t2 VSS 0.1f $ **FLOATING
C82 a_872_482.t3 VSS 0.1f $ **FLOATING
C83 a_872_482.t4 VSS 0.1f $ **FLOATING
C84 a_872_482.t5 VSS 0.1f $ **FLOATING
C85 ring.t1 VSS 0.1f $ **FLOATING
C86 ring.t2 VSS 0.1f $ **FLOATING
C87 ring.t3 VSS 0.1f $ **FLOATING
C88 ring.t4 VSS 0.1f $ **FLOATING
C89 ring.t5 VSS 0.1f $ **FLOATING
C90 ring.t6 VSS 0.1f $ **FLOATING
C91 ring.t7 VSS 0.1f $ **FLOATING
C92 ring.t8 VSS 0.1f $ **FLOATING
C93 ring.t9 VSS 0.1f $ **FLOATING
.ends

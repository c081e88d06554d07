* The block of loss_nets_block.sp with its lines in reverse order
.subckt uwb_ring VDD VSS EN VCTRL OUT
R115 ring ring__t9 125
R114 ring ring__t8 124
R113 ring ring__t7 123
R112 ring ring__t6 122
R111 ring ring__t5 121
R110 ring ring__t4 120
R109 ring ring__t3 119
R108 ring ring__t2 118
R107 ring ring__t1 117
R106 a_872_482 a_872_482__t5 116
R105 a_872_482 a_872_482__t4 115
R104 a_872_482 a_872_482__t3 114
R103 a_872_482 a_872_482__t2 113
R102 a_872_482 a_872_482__t1 112
R101 a_567_1014 a_567_1014__t7 111
R100 a_567_1014 a_567_1014__t6 110
R99 a_567_1014 a_567_1014__t5 109
R98 a_567_1014 a_567_1014__t4 108
R97 a_567_1014 a_567_1014__t3 107
R96 a_567_1014 a_567_1014__t2 106
R95 a_567_1014 a_567_1014__t1 105
R94 a_5434_254 a_5434_254__t4 104
R93 a_5434_254 a_5434_254__t3 103
R92 a_5434_254 a_5434_254__t2 102
R91 a_5434_254 a_5434_254__t1 101
R90 a_3943_1014 a_3943_1014__t3 100
R89 a_3943_1014 a_3943_1014__t2 99
R88 a_3943_1014 a_3943_1014__t1 98
R87 a_358_498 a_358_498__t4 97
R86 a_358_498 a_358_498__t3 96
R85 a_358_498 a_358_498__t2 95
R84 a_358_498 a_358_498__t1 94
R83 a_2826_482 a_2826_482__t7 93
R82 a_2826_482 a_2826_482__t6 92
R81 a_2826_482 a_2826_482__t5 91
R80 a_2826_482 a_2826_482__t4 90
R79 a_2826_482 a_2826_482__t3 89
R78 a_2826_482 a_2826_482__t2 88
R77 a_2826_482 a_2826_482__t1 87
R76 a_2737_1014 a_2737_1014__t3 86
R75 a_2737_1014 a_2737_1014__t2 85
R74 a_2737_1014 a_2737_1014__t1 84
R73 a_2118_482 a_2118_482__t3 83
R72 a_2118_482 a_2118_482__t2 82
R71 a_2118_482 a_2118_482__t1 81
R70 a_150_498 a_150_498__t4 80
R69 a_150_498 a_150_498__t3 79
R68 a_150_498 a_150_498__t2 78
R67 a_150_498 a_150_498__t1 77
R66 a_1078_162 a_1078_162__t2 76
R65 a_1078_162 a_1078_162__t1 75
R64 a a__t8 74
R63 a a__t7 73
R62 a a__t6 72
R61 a a__t5 71
R60 a a__t4 70
R59 a a__t3 69
R58 a a__t2 68
R57 a a__t1 67
R56 VSS VSS__t22 66
R55 VSS VSS__t21 65
R54 VSS VSS__t20 64
R53 VSS VSS__t19 63
R52 VSS VSS__t18 62
R51 VSS VSS__t17 61
R50 VSS VSS__t16 60
R49 VSS VSS__t15 59
R48 VSS VSS__t14 58
R47 VSS VSS__t13 57
R46 VSS VSS__t12 56
R45 VSS VSS__t11 55
R44 VSS VSS__t10 54
R43 VSS VSS__t9 53
R42 VSS VSS__t8 52
R41 VSS VSS__t7 51
R40 VSS VSS__t6 50
R39 VSS VSS__t5 49
R38 VSS VSS__t4 48
R37 VSS VSS__t3 47
R36 VSS VSS__t2 46
R35 VSS VSS__t1 45
R34 VDD VDD__t26 44
R33 VDD VDD__t25 43
R32 VDD VDD__t24 42
R31 VDD VDD__t23 41
R30 VDD VDD__t22 40
R29 VDD VDD__t21 39
R28 VDD VDD__t20 38
R27 VDD VDD__t19 37
R26 VDD VDD__t18 36
R25 VDD VDD__t17 35
R24 VDD VDD__t16 34
R23 VDD VDD__t15 33
R22 VDD VDD__t14 32
R21 VDD VDD__t13 31
R20 VDD VDD__t12 30
R19 VDD VDD__t11 29
R18 VDD VDD__t10 28
R17 VDD VDD__t9 27
R16 VDD VDD__t8 26
R15 VDD VDD__t7 25
R14 VDD VDD__t6 24
R13 VDD VDD__t5 23
R12 VDD VDD__t4 22
R11 VDD VDD__t3 21
R10 VDD VDD__t2 20
R9 VDD VDD__t1 19
R8 VCTRL VCTRL__t3 18
R7 VCTRL VCTRL__t2 17
R6 VCTRL VCTRL__t1 16
R5 OUT OUT__t2 15
R4 OUT OUT__t1 14
R3 EN EN__t4 13
R2 EN EN__t3 12
R1 EN EN__t2 11
R0 EN EN__t1 10
X28 VSS__t21 a_5434_254__t4 OUT__t2 VSS__t22 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X27 OUT__t1 a_5434_254__t3 VDD__t25 VDD__t26 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X26 a_5434_254__t2 ring__t9 VSS__t19 VSS__t20 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X25 a_5434_254__t1 ring__t8 VDD__t23 VDD__t24 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X24 ring__t7 a_567_1014__t7 a_3943_1014__t3 VDD__t22 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X23 ring__t6 a_872_482__t5 a_3943_1014__t2 VSS__t18 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X22 a_3943_1014__t1 VCTRL__t3 a_2826_482__t7 VDD__t21 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X21 a_2737_1014__t3 a_567_1014__t6 a_2826_482__t6 VDD__t20 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X20 a_2826_482__t5 a_872_482__t4 a_2737_1014__t2 VSS__t17 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X19 a_2737_1014__t1 VCTRL__t2 a__t8 VDD__t19 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X18 a__t7 a_567_1014__t5 a_2118_482__t3 VDD__t18 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X17 a__t6 a_872_482__t3 a_2118_482__t2 VSS__t16 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X16 ring__t5 VCTRL__t1 a_2118_482__t1 VDD__t17 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X15 ring__t4 a_2826_482__t4 VSS__t14 VSS__t15 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X14 ring__t3 a_2826_482__t3 VDD__t15 VDD__t16 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X13 a_2826_482__t2 a__t5 VSS__t12 VSS__t13 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X12 a_2826_482__t1 a__t4 VDD__t13 VDD__t14 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X11 a__t3 EN__t4 VDD__t11 VDD__t12 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X10 a_1078_162__t2 EN__t3 VSS__t10 VSS__t11 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 a_1078_162__t1 ring__t2 a__t2 VSS__t9 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 a__t1 ring__t1 VDD__t9 VDD__t10 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 a_872_482__t2 a_567_1014__t4 VSS__t7 VSS__t8 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 a_872_482__t1 a_567_1014__t3 VDD__t7 VDD__t8 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 a_567_1014__t2 a_358_498__t4 VSS__t5 VSS__t6 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 a_567_1014__t1 a_358_498__t3 VDD__t5 VDD__t6 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 a_358_498__t2 a_150_498__t4 VSS__t3 VSS__t4 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 a_358_498__t1 a_150_498__t3 VDD__t3 VDD__t4 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 a_150_498__t2 EN__t2 VSS__t1 VSS__t2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X0 a_150_498__t1 EN__t1 VDD__t1 VDD__t2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 a_2826_482 VSS 1e-15
.ends

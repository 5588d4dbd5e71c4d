* four input fingers behind poly gate resistors that meet the rest of in at one node
.subckt csa in out vdd vss
XM1 f2 in__t4 tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.94 pd=7.08 as=0.94 ps=7.08 w=3.25 l=0.15
XM2 f2 in__t5 tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.94 pd=7.08 as=0.94 ps=7.08 w=3.25 l=0.15
XM3 f2 in__t6 tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.94 pd=7.08 as=0.94 ps=7.08 w=3.25 l=0.15
XM4 f2 in__t7 tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.94 pd=7.08 as=0.94 ps=7.08 w=3.25 l=0.15
XM5 vss nb10 in__t1 vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=5
XC1 in__t2 out sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
R1 in in__n0 1.33
R2 in__n0 in__n5 3.15
R3 in__n5 in__t2 2.30
R4 in__n1 in__n5 7.42
R5 in__n1 in__t1 241
R6 in__n1 in__n3 7.84
R7 in__n1 in__t7 14493
R8 in__n3 in__t4 744
R9 in__n3 in__t5 744
R10 in__n3 in__t6 743
R11 in__n3 in__t7 783
R12 in__t4 in__t5 1.38e6
C1 in__n1 vss 1.6f
C2 in__n3 vss 0.8f
C3 in__t4 f2 0.2f
C4 in__t7 tail 0.1f
.ends

* two gate branches that join in at different nodes
.subckt csa in out vdd vss
XM1 f2 in__a1 tail vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.15
XM2 f2 in__b1 tail vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.15
XC1 in__k out sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
R1 in in__k 2.0
R2 in in__j1 1.5
R3 in__j1 in__j2 4.0
R4 in__j2 in__a1 740
R5 in__j1 in__b1 740
C1 in__j2 vss 0.5f
C2 in__a1 vss 0.2f
.ends

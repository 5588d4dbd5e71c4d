* one gate branch passes a piece that holds a switch drain, so no single node separates the gates
.subckt csa in out vdd vss
XM1 f2 in__g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.15
XM2 f2 in__g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.15
XM3 in__k rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC1 in out sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
R1 in in__g1 740
R2 in in__k 3.0
R3 in__k in__g2 740
.ends

* the gate piece of both fingers also holds the drain of a reset switch
.subckt csa in out vdd vss
XM1 f2 in__g tail vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.15
XM2 f2 in__g tail vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.15
XM3 in__g rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC1 in out sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
R1 in in__g 740
C1 in__g vss 0.4f
.ends

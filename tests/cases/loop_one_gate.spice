* one input gate behind a poly resistor
.subckt csa in out vdd vss
XM1 f2 in__g tail vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.15
XC1 in out sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
R1 in in__g 740
.ends

.subckt csa in out vdd vss
XM1 fold_a in tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2 mult=1 m=1
R1 in
.ends

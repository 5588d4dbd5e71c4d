* common-source stage with resistive feedback, its gate behind a resistor with the gate capacitance
.subckt csa in out vdd vss
m1 out in__g vss vss nfet_l1 w=10u l=1u
m2 out pb vdd vdd pfet_l1 w=10u l=2u
m3 pb pb vdd vdd pfet_l1 w=10u l=2u
ib pb vss 20u
rf out in 100k
rg in in__g 10k
cg in__g vss 1p
cl out vss 1p
.ends

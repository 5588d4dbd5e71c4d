* an nfet_01v8 and a pfet_01v8 of W 4 L 1 at a fixed V_GS and V_DS, sources off the rails, for the margins reader
.include CACE{models}
.temp 27
Vsn sn 0 0.2
Vgn gn sn 0.8
Vdn dn sn 0.6
Xn dn gn sn 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
Vdd vdd 0 1.8
Vsp sp vdd -0.2
Vgp gp sp -1.2
Vdp dp sp -0.5
Xp dp gp sp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
set width=1000
op
wrdata CACE{folder}/nodes.txt v(dn) v(gn) v(sn) v(dp) v(gp) v(sp) i(Vdn) i(Vdp)
CACE{prints}
.endc
.end

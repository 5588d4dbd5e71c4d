* the pair of margins_pair.spice with each V_DS swept, for the V_DS at which the device's own vdsat equals vds,
* then each V_GS swept at a V_DS of 50 mV, for the threshold by linear extrapolation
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
save @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[vdsat] @m.xp.msky130_fd_pr__pfet_01v8[vds] @m.xp.msky130_fd_pr__pfet_01v8[vdsat] vdn#branch vdp#branch
dc Vdn 0 1.2 0.002
wrdata CACE{folder}/sweep_n.txt @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[vdsat]
dc Vdp 0 -1.2 -0.002
wrdata CACE{folder}/sweep_p.txt @m.xp.msky130_fd_pr__pfet_01v8[vds] @m.xp.msky130_fd_pr__pfet_01v8[vdsat]
alter Vdn dc=0.05
dc Vgn 0 1.5 0.005
wrdata CACE{folder}/transfer_n.txt i(Vdn)
alter Vdp dc=-0.05
dc Vgp 0 -1.5 -0.005
wrdata CACE{folder}/transfer_p.txt i(Vdp)
.endc
.end

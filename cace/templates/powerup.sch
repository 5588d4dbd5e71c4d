v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {powerup: supply current 20 us after a vdd ramp of CACE\{ramp\}} -700 -820 0 0 0.6 0.6 {}
C {csa.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -100 0 0 {name=p1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 -100 0 1 {name=p2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 -140 0 0 {name=p3 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 140 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} -120 -60 0 0 {name=p5 sig_type=std_logic lab=high_gain}
C {devices/lab_pin.sym} -120 -40 0 0 {name=p6 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} -120 -20 0 0 {name=p7 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} -120 0 0 0 {name=p8 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} -120 20 0 0 {name=p9 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} -120 40 0 0 {name=p10 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} -120 60 0 0 {name=p11 sig_type=std_logic lab=rtap0}
C {devices/lab_pin.sym} -120 80 0 0 {name=p12 sig_type=std_logic lab=rtap1}
C {devices/vsource.sym} -500 -300 0 0 {name=Vdd value="dc \{vdd\} pwl(0 \{vdd\} 1 \{vdd\})"}
C {devices/lab_pin.sym} -500 -330 0 0 {name=p13 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -500 -270 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} -700 320 0 0 {name=Vhigh_gain value="dc \{vdd*CACE\{high_gain\}\} pwl(0 \{vdd*CACE\{high_gain\}\} 1 \{vdd*CACE\{high_gain\}\})"}
C {devices/lab_pin.sym} -700 290 0 0 {name=p15 sig_type=std_logic lab=high_gain}
C {devices/gnd.sym} -700 350 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} -580 320 0 0 {name=Vfast value="dc \{vdd*CACE\{fast\}\} pwl(0 \{vdd*CACE\{fast\}\} 1 \{vdd*CACE\{fast\}\})"}
C {devices/lab_pin.sym} -580 290 0 0 {name=p17 sig_type=std_logic lab=fast}
C {devices/gnd.sym} -580 350 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} -460 320 0 0 {name=Vbias0 value="dc \{vdd*CACE\{bias_code[0]\}\} pwl(0 \{vdd*CACE\{bias_code[0]\}\} 1 \{vdd*CACE\{bias_code[0]\}\})"}
C {devices/lab_pin.sym} -460 290 0 0 {name=p19 sig_type=std_logic lab=bias0}
C {devices/gnd.sym} -460 350 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} -340 320 0 0 {name=Vbias1 value="dc \{vdd*CACE\{bias_code[1]\}\} pwl(0 \{vdd*CACE\{bias_code[1]\}\} 1 \{vdd*CACE\{bias_code[1]\}\})"}
C {devices/lab_pin.sym} -340 290 0 0 {name=p21 sig_type=std_logic lab=bias1}
C {devices/gnd.sym} -340 350 0 0 {name=l22 lab=GND}
C {devices/vsource.sym} -220 320 0 0 {name=Vbias2 value="dc \{vdd*CACE\{bias_code[2]\}\} pwl(0 \{vdd*CACE\{bias_code[2]\}\} 1 \{vdd*CACE\{bias_code[2]\}\})"}
C {devices/lab_pin.sym} -220 290 0 0 {name=p23 sig_type=std_logic lab=bias2}
C {devices/gnd.sym} -220 350 0 0 {name=l24 lab=GND}
C {devices/vsource.sym} -100 320 0 0 {name=Vbias3 value="dc \{vdd*CACE\{bias_code[3]\}\} pwl(0 \{vdd*CACE\{bias_code[3]\}\} 1 \{vdd*CACE\{bias_code[3]\}\})"}
C {devices/lab_pin.sym} -100 290 0 0 {name=p25 sig_type=std_logic lab=bias3}
C {devices/gnd.sym} -100 350 0 0 {name=l26 lab=GND}
C {devices/vsource.sym} 20 320 0 0 {name=Vrtap0 value="dc \{vdd*CACE\{rtap_code[0]\}\} pwl(0 \{vdd*CACE\{rtap_code[0]\}\} 1 \{vdd*CACE\{rtap_code[0]\}\})"}
C {devices/lab_pin.sym} 20 290 0 0 {name=p27 sig_type=std_logic lab=rtap0}
C {devices/gnd.sym} 20 350 0 0 {name=l28 lab=GND}
C {devices/vsource.sym} 140 320 0 0 {name=Vrtap1 value="dc \{vdd*CACE\{rtap_code[1]\}\} pwl(0 \{vdd*CACE\{rtap_code[1]\}\} 1 \{vdd*CACE\{rtap_code[1]\}\})"}
C {devices/lab_pin.sym} 140 290 0 0 {name=p29 sig_type=std_logic lab=rtap1}
C {devices/gnd.sym} 140 350 0 0 {name=l30 lab=GND}
T {mode and trim inputs at vss or vdd} -720 380 0 0 0.3 0.3 {}
C {devices/capa.sym} -200 30 0 0 {name=Cdet m=1 value=CACE\{cd=50f\}}
C {devices/lab_pin.sym} -200 0 0 0 {name=p31 sig_type=std_logic lab=in}
C {devices/gnd.sym} -200 60 0 0 {name=l32 lab=GND}
C {devices/capa.sym} 260 30 0 0 {name=Cload m=1 value=CACE\{cload=30f\}}
C {devices/lab_pin.sym} 260 0 0 0 {name=p33 sig_type=std_logic lab=out}
C {devices/gnd.sym} 260 60 0 0 {name=l34 lab=GND}
C {devices/code_shown.sym} -700 -700 0 0 {name=setup only_toplevel=false value="
.param vdd=CACE\{vdd\}
.include CACE\{root\}/build/models/CACE\{corner\}.spice
.temp CACE\{temperature\}
.option method=gear klu
.include CACE\{DUT_path\}
.param ramp=CACE\{ramp\}
"}
C {devices/code_shown.sym} 300 -700 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let idd_op = -i(Vdd)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_op.txt v(in) v(out) idd_op
set idd_value = $&idd_op
let t_stop = CACE\{ramp\} + 20u
let t_step = t_stop / 200
let level = CACE\{vdd\}
alter @Vdd[pwl] = [ 0 0 CACE\{ramp\} $&level ]
let level = CACE\{vdd\}*CACE\{high_gain\}
alter @Vhigh_gain[pwl] = [ 0 0 CACE\{ramp\} $&level ]
let level = CACE\{vdd\}*CACE\{fast\}
alter @Vfast[pwl] = [ 0 0 CACE\{ramp\} $&level ]
let level = CACE\{vdd\}*CACE\{bias_code[0]\}
alter @Vbias0[pwl] = [ 0 0 CACE\{ramp\} $&level ]
let level = CACE\{vdd\}*CACE\{bias_code[1]\}
alter @Vbias1[pwl] = [ 0 0 CACE\{ramp\} $&level ]
let level = CACE\{vdd\}*CACE\{bias_code[2]\}
alter @Vbias2[pwl] = [ 0 0 CACE\{ramp\} $&level ]
let level = CACE\{vdd\}*CACE\{bias_code[3]\}
alter @Vbias3[pwl] = [ 0 0 CACE\{ramp\} $&level ]
let level = CACE\{vdd\}*CACE\{rtap_code[0]\}
alter @Vrtap0[pwl] = [ 0 0 CACE\{ramp\} $&level ]
let level = CACE\{vdd\}*CACE\{rtap_code[1]\}
alter @Vrtap1[pwl] = [ 0 0 CACE\{ramp\} $&level ]
* steps of at most 20 ns: with longer steps, ngspice stepped into states with nodes far outside
* the rails during the ramp (the kit's res_xhigh_po turns negative there) and stayed in them
tran $&t_step $&t_stop 0 20n uic
let isupply = -i(Vdd)
let n = length(isupply)
let t_end = time[n - 1]
let i_end = isupply[n - 1]
let vin_end = v(in)[n - 1]
let vout_end = v(out)[n - 1]
echo $idd_value $&t_end $&i_end $&vin_end $&vout_end > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}

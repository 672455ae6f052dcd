v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {transmission gate, 7.5k worst at 0.6 V and ss_cold} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPA l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=ip}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=gab}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=op}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=on}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=gb}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPB l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=on}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=on}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=gc}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPC l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 sig_type=std_logic lab=ip}
C {lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=gcb}
C {lab_pin.sym} 320 330 0 1 {name=l23 sig_type=std_logic lab=on}
C {lab_pin.sym} 320 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MND l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=gd}
C {lab_pin.sym} 620 330 0 1 {name=l27 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l29 sig_type=std_logic lab=in}
C {lab_pin.sym} 880 300 0 0 {name=l30 sig_type=std_logic lab=gdb}
C {lab_pin.sym} 920 330 0 1 {name=l31 sig_type=std_logic lab=op}
C {lab_pin.sym} 920 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=ip}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=op}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=on}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=ga}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=gab}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=gb}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=gbb}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=gc}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=gcb}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=gd}
C {ipin.sym} -400 -140 0 0 {name=p13 lab=gdb}

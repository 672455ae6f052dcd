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
T {NMOS only: the inputs sit near 0 V, where a PMOS half never conducts. About 200 ohm at ss_cold} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=on}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=gb}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=on}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=gc}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MND l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l13 sig_type=std_logic lab=op}
C {lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=gd}
C {lab_pin.sym} 320 330 0 1 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vss}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=ip}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=in}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=op}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=ga}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=gb}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=gc}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=gd}

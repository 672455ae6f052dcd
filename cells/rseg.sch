v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1u NMOS, 6u PMOS: near 0.4 V the PMOS hardly conducts, and its overlap charge balances the NMOS channel charge at tt. Far below the 60k that a 2.75 um strip shows in 2 ns even at ss_cold, so the leak stays diffusion-limited} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=cb}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=n0}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2.75 um strip, 1 MOhm. The 20 um and 60 um devices at each end are short against the 115 um that charge diffuses in a 2 ns closure} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R1 w=2.75u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=n0}
C {lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=n1}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R2 w=2.75u l=60u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 900 30 0 1 {name=l12 sig_type=std_logic lab=n2}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R3 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1200 30 0 1 {name=l14 sig_type=std_logic lab=n3}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R4 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l15 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1500 30 0 1 {name=l16 sig_type=std_logic lab=n4}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=R5 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l17 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1800 30 0 1 {name=l18 sig_type=std_logic lab=n5}
C {sg13g2_pr/rhigh.sym} 600 300 0 0 {name=R6 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l19 sig_type=std_logic lab=n5}
C {lab_pin.sym} 600 330 0 1 {name=l20 sig_type=std_logic lab=n6}
C {sg13g2_pr/rhigh.sym} 900 300 0 0 {name=R7 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l21 sig_type=std_logic lab=n6}
C {lab_pin.sym} 900 330 0 1 {name=l22 sig_type=std_logic lab=n7}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=R8 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l23 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1200 330 0 1 {name=l24 sig_type=std_logic lab=n8}
C {sg13g2_pr/rhigh.sym} 1500 300 0 0 {name=R9 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 1 {name=l25 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1500 330 0 1 {name=l26 sig_type=std_logic lab=n9}
C {sg13g2_pr/rhigh.sym} 1800 300 0 0 {name=R10 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 1 {name=l27 sig_type=std_logic lab=n9}
C {lab_pin.sym} 1800 330 0 1 {name=l28 sig_type=std_logic lab=n10}
C {sg13g2_pr/rhigh.sym} 600 600 0 0 {name=R11 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l29 sig_type=std_logic lab=n10}
C {lab_pin.sym} 600 630 0 1 {name=l30 sig_type=std_logic lab=n11}
C {sg13g2_pr/rhigh.sym} 900 600 0 0 {name=R12 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 1 {name=l31 sig_type=std_logic lab=n11}
C {lab_pin.sym} 900 630 0 1 {name=l32 sig_type=std_logic lab=n12}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=R13 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l33 sig_type=std_logic lab=n12}
C {lab_pin.sym} 1200 630 0 1 {name=l34 sig_type=std_logic lab=n13}
C {sg13g2_pr/rhigh.sym} 1500 600 0 0 {name=R14 w=2.75u l=152.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 1 {name=l35 sig_type=std_logic lab=n13}
C {lab_pin.sym} 1500 630 0 1 {name=l36 sig_type=std_logic lab=n14}
C {sg13g2_pr/rhigh.sym} 1800 600 0 0 {name=R15 w=2.75u l=60u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l37 sig_type=std_logic lab=n14}
C {lab_pin.sym} 1800 630 0 1 {name=l38 sig_type=std_logic lab=n15}
C {sg13g2_pr/rhigh.sym} 600 900 0 0 {name=R16 w=2.75u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 1 {name=l39 sig_type=std_logic lab=n15}
C {lab_pin.sym} 600 930 0 1 {name=l40 sig_type=std_logic lab=b}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=a}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=b}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=c}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=cb}

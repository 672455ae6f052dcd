v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mtail l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=ts}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {evaluates while clk is low} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=Mi1 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l5 sig_type=std_logic lab=ts}
C {lab_pin.sym} 240 200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 230 0 1 {name=l7 sig_type=std_logic lab=a1}
C {lab_pin.sym} 280 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS pair: input common mode 0.40 V leaves 0.7 V of Vsg at ss_cold} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=Mi2 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l9 sig_type=std_logic lab=ts}
C {lab_pin.sym} 500 200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 230 0 1 {name=l11 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=Mla l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} 760 200 0 0 {name=l14 sig_type=std_logic lab=ob}
C {lab_pin.sym} 800 230 0 1 {name=l15 sig_type=std_logic lab=oa}
C {lab_pin.sym} 800 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=Mlb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l17 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1020 200 0 0 {name=l18 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1060 230 0 1 {name=l19 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1060 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=Mna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l21 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1280 200 0 0 {name=l22 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1320 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cross-coupled latch} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=Mnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 460 0 0 {name=l26 sig_type=std_logic lab=oa}
C {lab_pin.sym} 20 490 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 460 0 0 {name=Mra l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l29 sig_type=std_logic lab=a1}
C {lab_pin.sym} 240 460 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 490 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 460 0 1 {name=l32 sig_type=std_logic lab=vss}
T {reset to vss while clk is high} 300 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=Mrb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l33 sig_type=std_logic lab=b1}
C {lab_pin.sym} 500 460 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 490 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 460 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 460 0 0 {name=Mrc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l37 sig_type=std_logic lab=oa}
C {lab_pin.sym} 760 460 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 490 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 460 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 460 0 0 {name=Mrd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l41 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1020 460 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 490 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 460 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 460 0 0 {name=Mpia l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 460 0 0 {name=l46 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1320 490 0 1 {name=l47 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1320 460 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mnia l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=oa}
C {lab_pin.sym} 20 750 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 720 0 0 {name=Mpib l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 720 0 0 {name=l54 sig_type=std_logic lab=ob}
C {lab_pin.sym} 280 750 0 1 {name=l55 sig_type=std_logic lab=sb}
C {lab_pin.sym} 280 720 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=Mnib l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l57 sig_type=std_logic lab=sb}
C {lab_pin.sym} 500 720 0 0 {name=l58 sig_type=std_logic lab=ob}
C {lab_pin.sym} 540 750 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 720 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 720 0 0 {name=Mpq1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 720 0 0 {name=l62 sig_type=std_logic lab=sb}
C {lab_pin.sym} 800 750 0 1 {name=l63 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 720 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {ob high (inp above inn) sets q} 820 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=Mpq2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 720 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 750 0 1 {name=l67 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 720 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=Mnq1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 720 0 0 {name=l70 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1320 750 0 1 {name=l71 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1320 720 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=Mnq2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l73 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 980 0 0 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1010 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 980 0 0 {name=Mpr1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 950 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 980 0 0 {name=l78 sig_type=std_logic lab=sa}
C {lab_pin.sym} 280 1010 0 1 {name=l79 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 980 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=Mpr2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 980 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 1010 0 1 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 980 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 980 0 0 {name=Mnr1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 950 0 1 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 980 0 0 {name=l86 sig_type=std_logic lab=sa}
C {lab_pin.sym} 800 1010 0 1 {name=l87 sig_type=std_logic lab=nr}
C {lab_pin.sym} 800 980 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 980 0 0 {name=Mnr2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l89 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1020 980 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 1010 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 980 0 1 {name=l92 sig_type=std_logic lab=vss}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 980 0 0 {name=Coa model=cap_cmim w=4.24u l=4.24u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 950 0 1 {name=l200 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1300 1010 0 1 {name=l201 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 980 0 0 {name=Cob model=cap_cmim w=4.24u l=4.24u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 950 0 1 {name=l202 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1500 1010 0 1 {name=l203 sig_type=std_logic lab=vss}
T {27 fF a side keeps the regeneration time constant above the steps that gear takes into it; 14 fF still let a step diverge} 1280 1040 0 0 0.15 0.15 {}
C {ipin.sym} -300 40 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 60 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 80 0 0 {name=p5 lab=clk}
C {opin.sym} -300 100 0 0 {name=p6 lab=q}
C {opin.sym} -300 120 0 0 {name=p7 lab=qb}
T {StrongARM comparator with NAND latch} -300 -200 0 0 0.3 0.3 {}
T {clk high resets a1, b1, oa, ob to vss. The latch fires when clk falls, and q high means inp above inn} -300 -240 0 0 0.3 0.3 {}

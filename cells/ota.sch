v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mref l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {10 uA reference diode} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=Mbn l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 230 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {10 uA into the tail diode} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Mdn l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 200 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail diode, density of the tails} 560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=Mip1 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} 760 200 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 230 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 200 0 1 {name=l16 sig_type=std_logic lab=sp}
T {moderate inversion, Vsg 0.49 V at ss_cold and 100 uA} 820 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=Mip2 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 200 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 230 0 1 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 200 0 1 {name=l20 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=Min1 l=2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 200 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1320 230 0 1 {name=l23 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1320 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Vgs 0.38 V at ss_cold and 100 uA. L = 2 um for ro at the Vgs of 0.5 um} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=Min2 l=2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 460 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 490 0 1 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 460 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 460 0 0 {name=Mpt l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 460 0 0 {name=l30 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 280 490 0 1 {name=l31 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 460 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS tail set by the CMFB, 0.15 V headroom at ss_cold} 300 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=Mnt1 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l33 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 460 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 490 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {NMOS tail, 100 uA} 560 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 460 0 0 {name=Mnt2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l37 sig_type=std_logic lab=sn}
C {lab_pin.sym} 760 460 0 0 {name=l38 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 800 490 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 460 0 1 {name=l40 sig_type=std_logic lab=vss}
T {second 100 uA half, gate tied to vbn or vss} 820 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 460 0 0 {name=Mca1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l41 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1020 460 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 490 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 460 0 1 {name=l44 sig_type=std_logic lab=vss}
T {10 uA} 1080 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 0 {name=Mca2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l45 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1280 460 0 0 {name=l46 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1320 490 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 460 0 1 {name=l48 sig_type=std_logic lab=vss}
T {scales with the tail} 1340 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mcb1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 sig_type=std_logic lab=cb}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 750 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=Mcb2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l53 sig_type=std_logic lab=cb}
C {lab_pin.sym} 240 720 0 0 {name=l54 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 280 750 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 720 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=Mc1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 720 0 0 {name=l58 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 750 0 1 {name=l59 sig_type=std_logic lab=ca}
C {lab_pin.sym} 540 720 0 1 {name=l60 sig_type=std_logic lab=vss}
T {sense outp} 560 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 720 0 0 {name=Mc2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l61 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 760 720 0 0 {name=l62 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 800 750 0 1 {name=l63 sig_type=std_logic lab=ca}
C {lab_pin.sym} 800 720 0 1 {name=l64 sig_type=std_logic lab=vss}
T {reference side feeds the diode} 820 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=Mc3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 720 0 0 {name=l66 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 750 0 1 {name=l67 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1060 720 0 1 {name=l68 sig_type=std_logic lab=vss}
T {sense outn} 1080 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=Mc4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l69 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 720 0 0 {name=l70 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1320 750 0 1 {name=l71 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1320 720 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=Mcd l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 980 0 0 {name=l74 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 1010 0 1 {name=l75 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 980 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {20 uA, 1:10 to the PMOS tail} 40 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 980 0 0 {name=Mrp l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 950 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 980 0 0 {name=l78 sig_type=std_logic lab=rg1}
C {lab_pin.sym} 280 1010 0 1 {name=l79 sig_type=std_logic lab=rg1}
C {lab_pin.sym} 280 980 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {input PMOS density, Vsg at 10 uA} 300 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 980 0 0 {name=Mrs l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l81 sig_type=std_logic lab=rg1}
C {lab_pin.sym} 500 980 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 1010 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 980 0 1 {name=l84 sig_type=std_logic lab=vss}
T {10 uA} 560 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 980 0 0 {name=Mrn l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 950 0 1 {name=l85 sig_type=std_logic lab=rg2}
C {lab_pin.sym} 760 980 0 0 {name=l86 sig_type=std_logic lab=rg2}
C {lab_pin.sym} 800 1010 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 980 0 1 {name=l88 sig_type=std_logic lab=vss}
T {input NMOS density, Vgs at 10 uA} 820 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 980 0 0 {name=Mrq l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 980 0 0 {name=l90 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 1010 0 1 {name=l91 sig_type=std_logic lab=rg2}
C {lab_pin.sym} 1060 980 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {10 uA} 1080 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1300 980 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 950 0 0 {name=l93 sig_type=std_logic lab=rg1}
C {lab_pin.sym} 1300 1010 0 0 {name=l94 sig_type=std_logic lab=vcmi}
T {300 kOhm, equal halves put vcmi midway} 1340 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 1240 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1210 0 0 {name=l95 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 0 1270 0 0 {name=l96 sig_type=std_logic lab=rg2}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 40 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 60 0 0 {name=p4 lab=inn}
C {opin.sym} -300 80 0 0 {name=p5 lab=outp}
C {opin.sym} -300 100 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 120 0 0 {name=p7 lab=ib}
C {ipin.sym} -300 140 0 0 {name=p8 lab=vcmo}
C {opin.sym} -300 160 0 0 {name=p9 lab=vcmi}
C {opin.sym} -300 180 0 0 {name=p10 lab=vbn}
C {ipin.sym} -300 200 0 0 {name=p11 lab=tail2}
C {opin.sym} -300 220 0 0 {name=p12 lab=cmfb}
C {ipin.sym} -300 240 0 0 {name=p13 lab=ptail}
T {Current-reuse OTA with CMFB to vcmo} -300 -200 0 0 0.3 0.3 {}
T {vcmi = (vdd - Vsg,p + Vgs,n)/2 gives both tails the same headroom and centres the output window on vdd/2} -300 -240 0 0 0.3 0.3 {}
T {tail2 = vbn: 200 uA tail (INT1). tail2 = vss: 100 uA (INT2)} -300 -280 0 0 0.3 0.3 {}
T {cmfb and ptail are joined outside the cell so that the CM loop can be broken in the loop testbench} -300 -320 0 0 0.3 0.3 {}

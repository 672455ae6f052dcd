v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {10 uA reference diode, every PMOS source scales from it} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB2 l=3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {NMOS reference, 3 um like every vbn mirror so the ratios hold at unequal Vds} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB3 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {5 uA booster load} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB3B l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {5 uA booster load} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MB4 l=2u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {booster, its Vgs sets the fold node between the MC floor at ff_hot and the MNC floor at ss_hot} 1440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MB4B l=2u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {booster} 1740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MB6 l=3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MB7 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=vcpr}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {cascode replica at the cascode current density} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RB2 w=0.5u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 330 0 1 {name=l38 sig_type=std_logic lab=vcpr}
T {19k leaves the top sources 0.18 V at tt and MPC its room at ff_hot} 240 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MB9 l=3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l39 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 580 300 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 330 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MB8 l=2u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l44 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 920 330 0 1 {name=l45 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 920 300 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {top source reference, 12 um fingers like MP} 840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 330 0 1 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 300 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1480 300 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 330 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MPD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 330 0 1 {name=l57 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 300 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 300 0 0 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 330 0 1 {name=l61 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2120 300 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l65 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 600 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l68 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 630 0 1 {name=l69 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 320 600 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l71 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 600 0 0 {name=l72 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 630 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l75 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 880 600 0 0 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 630 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MND2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l79 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 1180 600 0 0 {name=l80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 630 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MND5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l83 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1480 600 0 0 {name=l84 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 630 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MND3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l87 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1780 600 0 0 {name=l88 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 630 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l90 sig_type=std_logic lab=vss}
T {output pull-down, strong enough to hold the virtual grounds low through the reset path} 1740 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MND4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l91 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2080 600 0 0 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 630 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MT l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l96 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 930 0 1 {name=l97 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 900 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {80 uA tail in 10 um fingers} -60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M1A l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l99 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 900 0 0 {name=l100 sig_type=std_logic lab=vip}
C {lab_pin.sym} 320 930 0 1 {name=l101 sig_type=std_logic lab=f1}
C {lab_pin.sym} 320 900 0 1 {name=l102 sig_type=std_logic lab=tail}
T {weak inversion for the 0.4 V input common mode at ss_cold} 240 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M2A l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 900 0 0 {name=l104 sig_type=std_logic lab=vin}
C {lab_pin.sym} 620 930 0 1 {name=l105 sig_type=std_logic lab=f2}
C {lab_pin.sym} 620 900 0 1 {name=l106 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M2B l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l107 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 900 0 0 {name=l108 sig_type=std_logic lab=vin}
C {lab_pin.sym} 920 930 0 1 {name=l109 sig_type=std_logic lab=f2}
C {lab_pin.sym} 920 900 0 1 {name=l110 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M1B l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l111 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 900 0 0 {name=l112 sig_type=std_logic lab=vip}
C {lab_pin.sym} 1220 930 0 1 {name=l113 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1220 900 0 1 {name=l114 sig_type=std_logic lab=tail}
T {common-centroid quad ABBA, four separate devices} 1140 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN1 l=3u w=21u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l115 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1480 900 0 0 {name=l116 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 930 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l118 sig_type=std_logic lab=vss}
T {fixed fold sink small against the CMFB sink, 21 um against MB2 20 um centres the output common mode on vcm} 1440 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MN2 l=3u w=21u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l119 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1780 900 0 0 {name=l120 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 930 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MC1 l=2u w=60u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l123 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2080 900 0 0 {name=l124 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 2120 930 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l126 sig_type=std_logic lab=vss}
T {CMFB sink, 3 x MCD1 in equal 20 um fingers, wide for 50 mV at ff_hot} 2040 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MC2 l=2u w=60u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l127 sig_type=std_logic lab=f2}
C {lab_pin.sym} -20 1200 0 0 {name=l128 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 20 1230 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNC1 l=1u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l131 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 1200 0 0 {name=l132 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 320 1230 0 1 {name=l133 sig_type=std_logic lab=f1}
C {lab_pin.sym} 320 1200 0 1 {name=l134 sig_type=std_logic lab=vss}
T {regulated cascode, gate driven by MB4, wide for a low Vdsat at ss_hot} 240 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNC2 l=1u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l135 sig_type=std_logic lab=x2}
C {lab_pin.sym} 580 1200 0 0 {name=l136 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 620 1230 0 1 {name=l137 sig_type=std_logic lab=f2}
C {lab_pin.sym} 620 1200 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MP1 l=2u w=180u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l140 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 920 1230 0 1 {name=l141 sig_type=std_logic lab=pc1}
C {lab_pin.sym} 920 1200 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {2.5 x MB8, 30 uA top source, wide for a low Vdsat} 840 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP2 l=2u w=180u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l144 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1220 1230 0 1 {name=l145 sig_type=std_logic lab=pc2}
C {lab_pin.sym} 1220 1200 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPC1 l=1u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l147 sig_type=std_logic lab=pc1}
C {lab_pin.sym} 1480 1200 0 0 {name=l148 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1520 1230 0 1 {name=l149 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1520 1200 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {same density as MB7} 1440 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPC2 l=1u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l151 sig_type=std_logic lab=pc2}
C {lab_pin.sym} 1780 1200 0 0 {name=l152 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1820 1230 0 1 {name=l153 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1820 1200 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MON1 l=1.5u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l155 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2080 1200 0 0 {name=l156 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 2120 1230 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l158 sig_type=std_logic lab=vss}
T {9.6 x MB2 by W/L, about 80 uA, wide for the lowest Vdsat at the 0.15 V output} 2040 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MON2 l=1.5u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l159 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 1500 0 0 {name=l160 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 20 1530 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MOP1 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1500 0 0 {name=l164 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 1530 0 1 {name=l165 sig_type=std_logic lab=dp}
C {lab_pin.sym} 320 1500 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {driven by the first stage, strong inversion so x1 sits between the two fold stacks} 240 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MOP2 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l168 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 1530 0 1 {name=l169 sig_type=std_logic lab=dn}
C {lab_pin.sym} 620 1500 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 900 1500 0 0 {name=RQ1 w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1470 0 1 {name=l171 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 1530 0 1 {name=l172 sig_type=std_logic lab=ng1}
T {quasi-floating gate bias from vbn} 840 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 1500 0 0 {name=RQ2 w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 1 {name=l173 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1200 1530 0 1 {name=l174 sig_type=std_logic lab=ng2}
C {sg13g2_pr/cap_cmim.sym} 1500 1500 0 0 {name=CAB1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 1 {name=l175 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 1500 1530 0 1 {name=l176 sig_type=std_logic lab=x1}
T {couples x1 to the NMOS for push-pull, large against its 1 pF gate} 1440 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1500 0 0 {name=CAB2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 1 {name=l177 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 1800 1530 0 1 {name=l178 sig_type=std_logic lab=x2}
C {sg13g2_pr/cap_cmim.sym} 2100 1500 0 0 {name=CC1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 1 {name=l179 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2100 1530 0 1 {name=l180 sig_type=std_logic lab=zc1}
T {0.6 pF Miller cap for 9 MHz closed-loop bandwidth at ss_cold, top plate on the high-impedance node} 2040 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RZ1 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l181 sig_type=std_logic lab=zc1}
C {lab_pin.sym} 0 1830 0 1 {name=l182 sig_type=std_logic lab=dp}
T {8k nulling resistor, puts the Miller zero in the left half-plane for 75 deg with the reset closed} -60 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CC2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 1 {name=l183 sig_type=std_logic lab=x2}
C {lab_pin.sym} 300 1830 0 1 {name=l184 sig_type=std_logic lab=zc2}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RZ2 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 1 {name=l185 sig_type=std_logic lab=zc2}
C {lab_pin.sym} 600 1830 0 1 {name=l186 sig_type=std_logic lab=dn}
C {sg13g2_pr/rhigh.sym} 900 1800 0 0 {name=RS1 w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1770 0 1 {name=l187 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 1830 0 1 {name=l188 sig_type=std_logic lab=cms}
T {resistive sense, 500k a side} 840 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 1800 0 0 {name=RS2 w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l189 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 1830 0 1 {name=l190 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=CS1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l191 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1500 1830 0 1 {name=l192 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=CS2 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 1 {name=l193 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1800 1830 0 1 {name=l194 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MCT1 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1800 0 0 {name=l196 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2120 1830 0 1 {name=l197 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 2120 1800 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {split tails so the degeneration carries no DC drop} 2040 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MCT2 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l200 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2130 0 1 {name=l201 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 20 2100 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 300 2100 0 0 {name=RCD w=0.5u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2070 0 1 {name=l203 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 300 2130 0 1 {name=l204 sig_type=std_logic lab=cs2}
T {22k degeneration, 45 deg on the whole common-mode loop at ff_hot} 240 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MCA l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l205 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 580 2100 0 0 {name=l206 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 620 2130 0 1 {name=l207 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 620 2100 0 1 {name=l208 sig_type=std_logic lab=cs1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MCB l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 1 {name=l209 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 880 2100 0 0 {name=l210 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 2130 0 1 {name=l211 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 920 2100 0 1 {name=l212 sig_type=std_logic lab=cs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MCD1 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l213 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 1180 2100 0 0 {name=l214 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 1220 2130 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l216 sig_type=std_logic lab=vss}
T {CMFB diode, finger width of MC} 1140 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MCD2 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l217 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1480 2100 0 0 {name=l218 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1520 2130 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2100 0 1 {name=l220 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vip}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vin}
C {opin.sym} -400 -320 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -300 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=en}
C {opin.sym} -400 -220 0 0 {name=p9 lab=cms}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=cmi}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=dp}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=dn}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ib_cca}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ib_ota1}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ib_ota2}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vcm}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vcmo}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=en}
T {enable inverter} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=vp}
T {PMOS mirror, L 2u for output resistance} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=vp}
C {lab_pin.sym} 620 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=vn}
T {weak inversion, 10 uA = n UT ln4 / R1} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1020 30 0 1 {name=l22 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1020 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l24 sig_type=std_logic lab=vn}
T {K = 4} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mc1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 30 0 1 {name=l26 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1220 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=vc}
T {cascodes hold M1 and the sinks at equal Vds} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mc2 l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1420 30 0 1 {name=l30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1420 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l32 sig_type=std_logic lab=vc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mpb l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l34 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l36 sig_type=std_logic lab=vp}
T {half current, about 5 uA} -40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=Mb l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l37 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 280 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 250 0 0 {name=l40 sig_type=std_logic lab=vc}
T {sets Vds of M1 and the sinks to 0.10 to 0.20 V} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=Mo1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l41 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 280 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l44 sig_type=std_logic lab=vn}
T {copies of M1} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Moc1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l45 sig_type=std_logic lab=ib_cca}
C {lab_pin.sym} 620 280 0 1 {name=l46 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 250 0 0 {name=l48 sig_type=std_logic lab=vc}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=Mo2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l49 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 250 0 0 {name=l52 sig_type=std_logic lab=vn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=Moc2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l53 sig_type=std_logic lab=ib_ota1}
C {lab_pin.sym} 1020 280 0 1 {name=l54 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 250 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 250 0 0 {name=l56 sig_type=std_logic lab=vc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=Mo3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l57 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1220 280 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 250 0 0 {name=l60 sig_type=std_logic lab=vn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=Moc3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l61 sig_type=std_logic lab=ib_ota2}
C {lab_pin.sym} 1420 280 0 1 {name=l62 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1420 250 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 250 0 0 {name=l64 sig_type=std_logic lab=vc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mpd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l66 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 500 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l68 sig_type=std_logic lab=en}
T {off state: vp high, vn and vc low} -40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=Mpd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l69 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 530 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l72 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=Mpd3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l73 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 530 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l76 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=Mrun l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 530 0 1 {name=l78 sig_type=std_logic lab=live}
C {lab_pin.sym} 620 500 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l80 sig_type=std_logic lab=vp}
T {live goes high once the loop carries current} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=Mlive l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l81 sig_type=std_logic lab=live}
C {lab_pin.sym} 820 530 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 500 0 0 {name=l84 sig_type=std_logic lab=enb}
T {clears live in power-down, leaks it low when the loop is dead} 760 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=Mkp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 530 0 1 {name=l86 sig_type=std_logic lab=kick_g}
C {lab_pin.sym} 1020 500 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l88 sig_type=std_logic lab=live}
T {rail-to-rail inverter, no static current} 960 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mkn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l89 sig_type=std_logic lab=kick_g}
C {lab_pin.sym} 1220 530 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l92 sig_type=std_logic lab=live}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=Mst l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l93 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1420 530 0 1 {name=l94 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1420 500 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 500 0 0 {name=l96 sig_type=std_logic lab=kick_g}
T {pulls vp low until the loop runs, weak to limit the surge} 1360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Men l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l97 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 780 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 750 0 0 {name=l100 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 750 0 0 {name=Msw l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 780 0 1 {name=l102 sig_type=std_logic lab=top}
C {lab_pin.sym} 220 750 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 750 0 0 {name=l104 sig_type=std_logic lab=enb}
T {Ron under 1% of the string} 160 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R1 w=1e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l105 sig_type=std_logic lab=rs}
C {lab_pin.sym} 0 930 0 1 {name=l106 sig_type=std_logic lab=vss}
T {7.6k, small TC} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 900 0 0 {name=Rs1 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l107 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 930 0 1 {name=l108 sig_type=std_logic lab=t1}
T {six equal 23k units: vcmo = vdd/2, vcm = vdd/3} 160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 900 0 0 {name=Rs2 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l109 sig_type=std_logic lab=t1}
C {lab_pin.sym} 400 930 0 1 {name=l110 sig_type=std_logic lab=t2}
C {sg13g2_pr/rhigh.sym} 600 900 0 0 {name=Rs3 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 1 {name=l111 sig_type=std_logic lab=t2}
C {lab_pin.sym} 600 930 0 1 {name=l112 sig_type=std_logic lab=vcmo}
C {sg13g2_pr/rhigh.sym} 800 900 0 0 {name=Rs4 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 1 {name=l113 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 800 930 0 1 {name=l114 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rhigh.sym} 1000 900 0 0 {name=Rs5 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 1 {name=l115 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 930 0 1 {name=l116 sig_type=std_logic lab=t5}
C {sg13g2_pr/rhigh.sym} 1200 900 0 0 {name=Rs6 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l117 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1200 930 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1150 0 0 {name=Ccm model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1120 0 1 {name=l119 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 1180 0 1 {name=l120 sig_type=std_logic lab=vss}
T {600 fF, 31k source at tt} -40 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1150 0 0 {name=Ccmo model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1120 0 1 {name=l121 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 200 1180 0 1 {name=l122 sig_type=std_logic lab=vss}
T {600 fF, 35k source at tt} 160 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1150 0 0 {name=Clive model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1120 0 1 {name=l123 sig_type=std_logic lab=live}
C {lab_pin.sym} 400 1180 0 1 {name=l124 sig_type=std_logic lab=vss}
T {holds live low while vdd ramps} 360 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1150 0 0 {name=Ckick model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1120 0 1 {name=l125 sig_type=std_logic lab=kick_g}
C {lab_pin.sym} 600 1180 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {lifts kick_g with vdd} 560 1200 0 0 0.2 0.2 {}

.subckt modulator vdd vss inp inn refp refn chop ph1 ph1e ph2 ph2d run rst ib1 ib2 vcm vcmo bs

* CLOCK GATING
Xgph1 ph1g ph1 run vdd vss sg13g2_and2_2
Xgph1e ph1eg ph1e run vdd vss sg13g2_and2_2
Xgph2 ph2g ph2 run vdd vss sg13g2_and2_2
Xgph2d ph2dg ph2d run vdd vss sg13g2_and2_2
Xgchop chopa chop run vdd vss sg13g2_and2_2
Xbchop chopg chopa vdd vss sg13g2_buf_4
Xiph1 ph1gb ph1g vdd vss sg13g2_inv_2
Xiph1e ph1egb ph1eg vdd vss sg13g2_inv_2
Xiph2 ph2gb ph2g vdd vss sg13g2_inv_2
Xichop chopgb chopa vdd vss sg13g2_inv_4
Xirst rstb rst vdd vss sg13g2_inv_1

* INTEGRATORS
Xint1 vdd vss inp inn x1p x1n refp refn ph1g ph1gb ph1eg ph1egb ph2g ph2gb da dab db dbb
+ chopg chopgb rst rstb ib1 vcmo int1
Xint2 vdd vss x1p x1n x2p x2n ph1g ph1gb ph1eg ph1egb ph2g ph2gb rst rstb ib2 vcmo int2

* PASSIVE SUM, 1 : 10 : 12.5 FOR THE CCA OUTPUT, INT1 AND INT2
* The bottom plates follow their signals whenever ph2 is low, so the sum is still driven when
* ph1 falls and the comparator fires. During ph2 each pair of bottom plates is shorted and the
* top plates are reset to vcm.
Xl0p inp l0p ph2gb ph2g vdd vss tgate wn=2u wp=2u
Xl0n inn l0n ph2gb ph2g vdd vss tgate wn=2u wp=2u
Xl1p x1p l1p ph2gb ph2g vdd vss tgate wn=4u wp=4u
Xl1n x1n l1n ph2gb ph2g vdd vss tgate wn=4u wp=4u
Xl2p x2p l2p ph2gb ph2g vdd vss tgate wn=4u wp=4u
Xl2n x2n l2n ph2gb ph2g vdd vss tgate wn=4u wp=4u
Xz0 l0p l0n ph2g ph2gb vdd vss tgate wn=1u wp=1u
Xz1 l1p l1n ph2g ph2gb vdd vss tgate wn=2u wp=2u
Xz2 l2p l2n ph2g ph2gb vdd vss tgate wn=2u wp=2u
XC0p sump l0p cap_cmim w=5.77u l=5.77u m=1
XC0n sumn l0n cap_cmim w=5.77u l=5.77u m=1
XC1p sump l1p cap_cmim w=18.26u l=18.26u m=1
XC1n sumn l1n cap_cmim w=18.26u l=18.26u m=1
XC2p sump l2p cap_cmim w=20.41u l=20.41u m=1
XC2n sumn l2n cap_cmim w=20.41u l=20.41u m=1
Xrsp sump vcm ph2g ph2gb vdd vss tgate wn=2u wp=2u
Xrsn sumn vcm ph2g ph2gb vdd vss tgate wn=2u wp=2u

* QUANTIZER
* The comparator resets while ph1 is high and fires on its falling edge. The kit latch is
* transparent only between ph1 falling and ph2 rising, so the bit holds through ph2.
* While rst is high or run is low the comparator stays in reset and q is driven low, so
* the bit is 0. Left free, it sat evaluating on equal floating inputs in power-down (a
* bistable operating point) and decided every cycle on microvolts while the integrators
* were held. run is part of the hold because at the operating point the sequencer has not
* yet raised rst, while run already sits at its power-down value.
Xfree free rst run vdd vss sg13g2_nor2b_1 ; run and not rst
Xheld held free vdd vss sg13g2_inv_1
Xgcmp cmpclk ph1g held vdd vss sg13g2_or2_2 ; reset phase while held
Xcmp vdd vss sump sumn cmpclk q qb strongarm
Xqhold q vss free vdd vss sg13g2_ebufn_2 ; q low while held, off once free
Xlgate lgate ph1g ph2g vdd vss sg13g2_nor2_1
Xlatch bit q lgate vdd vss sg13g2_dlhq_1
Xibit bitb bit vdd vss sg13g2_inv_1
Xbs bs bit vdd vss sg13g2_buf_2

* DAC SELECT
* ph2 and ph2d fall together, and the DAC used to open first (100 ps ahead of
* ph2gb at ff_hot), so INT1 integrated its switches' channel charge and the DAC
* grew by 0.3%. dacen is set by ph2dg and held by its own output until ph2on
* falls, which follows ph2gb, so the DAC opens after INT1's ph2 switches. A delay
* gate in place of the hold left the ss_hot macro with no operating point.
Xph2on ph2on ph2gb vdd vss sg13g2_inv_1
Xdacen dacen dacen ph2on ph2dg vdd vss sg13g2_a21o_1 ; ph2dg or (dacen and ph2on)
Xda da bit dacen vdd vss sg13g2_and2_1
Xdab dab bit dacen vdd vss sg13g2_nand2_1
Xdb db bitb dacen vdd vss sg13g2_and2_1
Xdbb dbb bitb dacen vdd vss sg13g2_nand2_1

* LOCAL DECOUPLING
XCdvcm vcm vss cap_cmim w=25.82u l=25.82u m=1
XCdvcmo vcmo vss cap_cmim w=25.82u l=25.82u m=1

* WIRE LOADS
Cw_x1p x1p vss 30f ; wire load estimate
Cw_x1n x1n vss 30f ; wire load estimate
Cw_x2p x2p vss 30f ; wire load estimate
Cw_x2n x2n vss 30f ; wire load estimate
Cw_sump sump vss 10f ; wire load estimate
Cw_sumn sumn vss 10f ; wire load estimate
Cw_q q vss 5f ; wire load estimate
Cw_chopg chopg vss 30f ; wire load estimate
Cw_chopgb chopgb vss 30f ; wire load estimate
.ends modulator

* The core with its amplifier inputs (gp, gn) apart from the virtual grounds
* (vgp, vgn) and the common-mode sense (cms) apart from the CMFB input (cmi),
* so that the loop testbench can break both loops in place.
.subckt cca_open vdd vss inp inn outp outn chop dcp rst en ib vcm gp gn vgp vgn cms cmi ap an dap dan

* CHOP PHASES
Xichop chopb chop vdd vss sg13g2_inv_1
Xnor1 p1 chopb p2d vdd vss sg13g2_nor2_1
Xnor2 p2 chop p1d vdd vss sg13g2_nor2_1
Xd1a p1x p1 vdd vss sg13g2_inv_1
Xd1b p1d p1x vdd vss sg13g2_inv_1
Xd2a p2x p2 vdd vss sg13g2_inv_1
Xd2b p2d p2x vdd vss sg13g2_inv_1
Xip1 p1b p1 vdd vss sg13g2_inv_2
Xip2 p2b p2 vdd vss sg13g2_inv_2

* RESET HOLD
* The input chopper stays parked until the first rising chop edge after rst
* falls, so that Cin starts the first half-period with no stored input. A
* latch open while chop is high does this and has no hidden state when the
* clocks stand still.
Xhold held rst chop vdd vss sg13g2_dlhq_1
Xrs rs rst held vdd vss sg13g2_or2_1
Xrsb rsb rs vdd vss sg13g2_inv_1
Xrstb rstb rst vdd vss sg13g2_inv_1

* INPUT CHOPPER GATES
Xga ga p1 rsb vdd vss sg13g2_and2_1
Xgc gc p2 rsb vdd vss sg13g2_and2_1
Xgb gb p1 rs vdd vss sg13g2_or2_1
Xgd gd p2 rs vdd vss sg13g2_or2_1

* DC PATH DRIVE
Xdc dco dcp rst vdd vss sg13g2_or2_1
Xdcbuf dc dco vdd vss sg13g2_buf_8
Xdcb dcb dco vdd vss sg13g2_inv_8

* INPUT CHOPPER
Xchi vss inp inn cip cin ga gb gc gd chopper_n

* INPUT CAPACITORS
* Ten copies of the feedback unit, top plate on the virtual ground.
Xcp0 vgp cip cap_cmim w=16.33u l=16.33u m=1
Xcp1 vgp cip cap_cmim w=16.33u l=16.33u m=1
Xcp2 vgp cip cap_cmim w=16.33u l=16.33u m=1
Xcp3 vgp cip cap_cmim w=16.33u l=16.33u m=1
Xcp4 vgp cip cap_cmim w=16.33u l=16.33u m=1
Xcp5 vgp cip cap_cmim w=16.33u l=16.33u m=1
Xcp6 vgp cip cap_cmim w=16.33u l=16.33u m=1
Xcp7 vgp cip cap_cmim w=16.33u l=16.33u m=1
Xcp8 vgp cip cap_cmim w=16.33u l=16.33u m=1
Xcp9 vgp cip cap_cmim w=16.33u l=16.33u m=1
Xcn0 vgn cin cap_cmim w=16.33u l=16.33u m=1
Xcn1 vgn cin cap_cmim w=16.33u l=16.33u m=1
Xcn2 vgn cin cap_cmim w=16.33u l=16.33u m=1
Xcn3 vgn cin cap_cmim w=16.33u l=16.33u m=1
Xcn4 vgn cin cap_cmim w=16.33u l=16.33u m=1
Xcn5 vgn cin cap_cmim w=16.33u l=16.33u m=1
Xcn6 vgn cin cap_cmim w=16.33u l=16.33u m=1
Xcn7 vgn cin cap_cmim w=16.33u l=16.33u m=1
Xcn8 vgn cin cap_cmim w=16.33u l=16.33u m=1
Xcn9 vgn cin cap_cmim w=16.33u l=16.33u m=1

* AMPLIFIER
* The output stage drains (dap, dan) and the driven outputs (ap, an) are
* separate pins so that the loop testbench can break the whole common-mode
* loop between them. cca_core joins them.
Xamp vdd vss gp gn ap an ib vcm en cms cmi dap dan cca_amp

* FEEDBACK
Xcfp vgp an cap_cmim w=16.33u l=16.33u m=1
Xcfn vgn ap cap_cmim w=16.33u l=16.33u m=1
Xdpp vdd vss vgp an dc dcb dc_path
Xdpn vdd vss vgn ap dc dcb dc_path

* FEEDBACK RESET
* Each switch sits in series with 0.2 MOhm of rhigh, which keeps the loop's
* feedback factor near 0.085 above 2 MHz while the reset is closed. More
* would leave the virtual grounds short of VCM_CCA at release (tau 1.4 us
* with 5.1 pF at ss_cold).
Xrnp rrp rst vgp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xrpp rrp rstb vgp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xrrp rrp an vss rhigh w=0.5u l=67.6u m=1 b=0
Xrnn rrn rst vgn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xrpn rrn rstb vgn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xrrn rrn ap vss rhigh w=0.5u l=67.6u m=1 b=0

* OUTPUT CHOPPER
Xcho vdd vss ap an outp outn p1 p1b p1 p1b p2 p2b p2 p2b chopper
.ends cca_open

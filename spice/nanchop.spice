* Nanchop shunt-readout macro

.subckt nanchop vdd vss inp inn refp refn chop dcp ph1 ph1e ph2 ph2d enable bs valid

* WAKE-UP AND BIAS
Xseq vdd vss ph1 chop enable bias_en run cca_reset int_reset valid sequencer
Xbias vdd vss bias_en ib_cca ib_ota1 ib_ota2 vcm vcmo bias

* CCA CLOCK GATING
* Both CCA clocks stop low while run is low, so a stopped macro draws only leakage.
Xgate_chop chop_run chop run vdd vss sg13g2_and2_1
Xgate_dcp dcp_run dcp run vdd vss sg13g2_and2_1

* SIGNAL CHAIN
Xcca vdd vss inp inn cca_outp cca_outn chop_run dcp_run cca_reset bias_en ib_cca vcm cca_core
Xmod vdd vss cca_outp cca_outn refp refn chop ph1 ph1e ph2 ph2d run int_reset ib_ota1 ib_ota2 vcm vcmo bs modulator

* WIRE LOADS
Cw_cca_outp cca_outp vss 25f ; 60 um to INT1, shielded
Cw_cca_outn cca_outn vss 25f ; 60 um to INT1, shielded
Cw_ib_cca ib_cca vss 15f ; bias line
Cw_ib_ota1 ib_ota1 vss 20f ; bias line
Cw_ib_ota2 ib_ota2 vss 20f ; bias line
Cw_vcm vcm vss 30f ; shared by CCA and modulator
Cw_vcmo vcmo vss 20f ; modulator only
Cw_bias_en bias_en vss 10f ; to bias and CCA
Cw_run run vss 10f ; gating cells
Cw_cca_reset cca_reset vss 8f ; to CCA
Cw_int_reset int_reset vss 8f ; to modulator
Cw_chop_run chop_run vss 10f ; to CHI, CHO and DC path logic
Cw_dcp_run dcp_run vss 8f ; to DC path logic
.ends nanchop

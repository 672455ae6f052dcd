First integrator driven by the extracted CCA core, resets released early

.include spice/cca_core.spice
.include spice/integrator.spice
.include spice/modulator.spice
.include benches/lib/clocks.sp
.include benches/lib/shunt.sp

.param vin_mv=40
.option rshunt=1e12

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddbench vddbench 0 {vdd}
Vrefp refp_source 0 0.8
Rrefp refp_source refp 20
Vrefn refn_source 0 0
Rrefn refn_source refn 20

* SHUNT AND CLOCKS
Xshunt inp inn 0 shunt vin_mv={vin_mv}
Xclocks vddbench 0 chop ph1 ph1e ph2 ph2d dcp clockgen

* WAKE-UP
* The order of the sequencer, 5.3 us earlier: cca_reset opens on a ph1 edge in
* a chop-low half and int_reset four ph1 cycles later.
Vbias bias_en_i 0 pwl(0 0 100n 0 100.1n {vdd})
Vcrst cca_reset_i 0 pwl(0 {vdd} 3713.625n {vdd} 3713.725n 0)
Virst int_reset_i 0 pwl(0 {vdd} 5276.125n {vdd} 5276.225n 0)
Xbb bias_en bias_en_i vddbench 0 sg13g2_buf_1
Xbc cca_reset cca_reset_i vddbench 0 sg13g2_buf_1
Xbi int_reset int_reset_i vddbench 0 sg13g2_buf_1
Xbr run bias_en_i vddbench 0 sg13g2_buf_1

* MACRO WITHOUT ITS SEQUENCER
Xbias vdd 0 bias_en ib_cca ib_ota1 ib_ota2 vcm vcmo bias
Xgate_chop chop_run chop run vdd 0 sg13g2_and2_1
Xgate_dcp dcp_run dcp run vdd 0 sg13g2_and2_1
Xcca vdd 0 inp inn cca_outp cca_outn chop_run dcp_run cca_reset bias_en ib_cca vcm cca_core
Xmod vdd 0 cca_outp cca_outn refp refn chop ph1 ph1e ph2 ph2d run int_reset ib_ota1 ib_ota2 vcm vcmo bs modulator
Cw_cca_outp cca_outp 0 25f ; as in nanchop
Cw_cca_outn cca_outn 0 25f
Cw_ib_cca ib_cca 0 15f
Cw_ib_ota1 ib_ota1 0 20f
Cw_ib_ota2 ib_ota2 0 20f
Cw_vcm vcm 0 30f
Cw_vcmo vcmo 0 20f
Xload_bs bs_load bs vddbench 0 sg13g2_buf_1

.tran 1n 17u 0 10n

.control
save v(bs) v(ph1) v(ph2) v(cca_outp) v(cca_outn) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(xmod.xint1.lp) v(xmod.xint1.ln) v(xmod.xint1.rp) v(xmod.xint1.rn) v(xmod.xint1.gp) v(xmod.xint1.gn) v(xmod.xint1.vcmi) v(refp) v(refn)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata modulator_cca.txt v(bs) v(ph1) v(ph2) v(cca_outp) v(cca_outn) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(xmod.xint1.lp) v(xmod.xint1.ln) v(xmod.xint1.rp) v(xmod.xint1.rn) v(xmod.xint1.gp) v(xmod.xint1.gn) v(xmod.xint1.vcmi) v(refp) v(refn)
.endc
.end

First integrator's charge from the sample and from the DAC, modulator closed

.include spice/integrator.spice
.include spice/modulator.spice
.include benches/lib/clocks.sp

.option rshunt=1e12

* SUPPLIES, REFERENCE AND BIAS
Vdd vdd 0 {vdd}
Vddbench vddbench 0 {vdd}
Vrefp refp_source 0 0.8
Rrefp refp_source refp 20
Vrefn refn_source 0 0
Rrefn refn_source refn 20
Iib1 ib1 0 10u
Iib2 ib2 0 10u
Vvcm vcm_source 0 0.4
Rvcm vcm_source vcm 20k
Vvcmo vcmo_source 0 0.6
Rvcmo vcmo_source vcmo 20k

* CCA STAND-IN, 0.4 V DIFFERENTIAL
Vup up_source 0 0.6
Vun un_source 0 0.2
Rup up_source inp 5k
Run un_source inn 5k

* CLOCKS AND RESET
Xclocks vddbench 0 chop ph1 ph1e ph2 ph2d dcp clockgen
Vrst rst_edge 0 pwl(0 {vdd} 1.0u {vdd} 1.1u 0)
Xrst rst rst_edge vddbench 0 sg13g2_buf_2
Vrun run 0 {vdd}

Xmod vdd 0 inp inn refp refn chop ph1 ph1e ph2 ph2d run rst ib1 ib2 vcm vcmo bs modulator

.tran 1n 9u 0 10n

.control
save v(bs) v(ph1) v(ph2) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(xmod.xint1.lp) v(xmod.xint1.ln) v(xmod.xint1.gp) v(xmod.xint1.gn)
run
set wr_singlescale
set wr_vecnames
wrdata int1_charge.txt v(bs) v(ph1) v(ph2) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(xmod.xint1.lp) v(xmod.xint1.ln) v(xmod.xint1.gp) v(xmod.xint1.gn)
.endc
.end

Modulator alone, DC input from a CCA-like source
.include spice/integrator.spice
.include spice/modulator.spice
.include benches/lib/clocks.sp
.param vdiff=0.4
* Every Cs plate floats while the clocks are low, so the operating point needs a shunt path.
.option rshunt=1e12

* SUPPLY AND CLOCKS
Vdd vdd 0 {vdd}
Vmod vdd vdd_mod 0
Xclk vdd 0 chop ph1 ph1e ph2 ph2d dcp clockgen

* CCA OUTPUT STAND-IN
* 0.40 V common mode through the CCA's 5 kOhm output impedance
Vup up_s 0 {0.4+vdiff/2}
Vun un_s 0 {0.4-vdiff/2}
Rup up_s inp 5k
Run un_s inn 5k

* REFERENCE
Vrefp refp_s 0 0.8
Vrefn refn_s 0 0
Rrefp refp_s refp 50
Rrefn refn_s refn 50

* BENCH BIAS
* Ideal references, so that the modulator is checked apart from the bias block
Iib1 ib1 0 10u
Iib2 ib2 0 10u
Vvcm vcm_s 0 0.4
Vvcmo vcmo_s 0 0.6
Rvcm vcm_s vcm 20k
Rvcmo vcmo_s vcmo 20k

* SEQUENCER STAND-IN
* run rises at 0.1 us, int_reset opens at 2.1 us
Vrun run_i 0 pwl(0 0 100n 0 200n {vdd})
Vrst rst_i 0 pwl(0 {vdd} 2.1u {vdd} 2.2u 0)
Xbrun run run_i vdd 0 sg13g2_buf_2
Xbrst rst rst_i vdd 0 sg13g2_buf_2

* MODULATOR AND ITS LOAD
Xmod vdd_mod 0 inp inn refp refn chop ph1 ph1e ph2 ph2d run rst ib1 ib2 vcm vcmo bs modulator
Xload bsl bs vdd 0 sg13g2_buf_1

.control
save v(bs) v(ph2) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) i(Vmod)
tran 1n 56u 0 2n
let supply_ua = i(Vmod)*1e6
meas tran mod_ua avg supply_ua from=10u to=56u
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(bs) v(ph2) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
.endc
.end

Nanchop supply current in power-down with the clocks running

.include spice/cca_core.spice
.include spice/integrator.spice
.include spice/modulator.spice
.include spice/sequencer.spice
.include spice/nanchop.spice
.include benches/lib/clocks.sp
.include benches/lib/shunt.sp

* Every sampling plate floats while the clocks are stopped, so each node gets a
* 1 TOhm path to ground for the operating point.
.option rshunt=1e12

* SUPPLIES
Vdd vdd 0 {vdd}
Vddbench vddbench 0 {vdd}

* REFERENCE
Vrefp refp_source 0 0.8
Rrefp refp_source refp 20
Vrefn refn_source 0 0
Rrefn refn_source refn 20

* SHUNT, CLOCKS AND A LOW ENABLE
Xshunt inp inn 0 shunt vin_mv=40
Xclocks vddbench 0 chop ph1 ph1e ph2 ph2d dcp clockgen
Xenable enable 0 vddbench 0 sg13g2_buf_1

* MACRO AND ITS LOAD
Xdut vdd 0 inp inn refp refn chop dcp ph1 ph1e ph2 ph2d enable bs valid nanchop
Xload_bs bs_load bs vddbench 0 sg13g2_buf_1
Xload_valid valid_load valid vddbench 0 sg13g2_buf_1

* The operating point of a stopped macro is taken from a transient, because a
* failed operating point would leave its latches undecided.
.tran 1n 6.25u 0 2n

.control
save vdd#branch
run
meas tran idd_avg avg vdd#branch from=3.125u to=6.25u
let ipd_ua = -idd_avg * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end

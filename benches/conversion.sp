Nanchop converts a DC shunt voltage

.include spice/cca_core.spice
.include spice/integrator.spice
.include spice/modulator.spice
.include spice/sequencer.spice
.include spice/nanchop.spice
.include benches/lib/clocks.sp
.include benches/lib/shunt.sp

.param vin_mv=40

* Every sampling plate floats while the clocks are stopped, so each node gets a
* 1 TOhm path to ground for the operating point.
.option rshunt=1e12

* SUPPLIES
* The bench's clock buffers have their own supply, so idd is the macro's alone.
Vdd vdd 0 {vdd}
Vddbench vddbench 0 {vdd}

* REFERENCE
Vrefp refp_source 0 0.8
Rrefp refp_source refp 20
Vrefn refn_source 0 0
Rrefn refn_source refn 20

* SHUNT AND CLOCKS
Xshunt inp inn 0 shunt vin_mv={vin_mv}
Xclocks vddbench 0 chop ph1 ph1e ph2 ph2d dcp clockgen
Venable enable_edge 0 pulse(0 {vdd} 0.5u 100p 100p 1 2)
Xenable enable enable_edge vddbench 0 sg13g2_buf_1

* MACRO AND ITS LOAD
Xdut vdd 0 inp inn refp refn chop dcp ph1 ph1e ph2 ph2d enable bs valid nanchop
Xload_bs bs_load bs vddbench 0 sg13g2_buf_1
Xload_valid valid_load valid vddbench 0 sg13g2_buf_1

* Between clock edges the step is held by TMAX alone, so a longer TMAX saves
* about half the time points. The truncation error still sets the step at
* every edge.
.tran 1n 71u 0 10n

.control
save v(bs) v(ph2) v(valid) v(xdut.cca_outp) v(xdut.cca_outn) v(xdut.xmod.xint1.aip) v(xdut.xmod.xint1.ain) vdd#branch
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(bs) v(ph2) v(valid) v(xdut.cca_outp) v(xdut.cca_outn) v(xdut.xmod.xint1.aip) v(xdut.xmod.xint1.ain) vdd#branch
.endc
.end

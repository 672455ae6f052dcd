Nanchop converts a DC shunt voltage

.include spice/cca_core.spice
.include spice/integrator.spice
.include spice/modulator.spice
.include spice/sequencer.spice
.include spice/nanchop.spice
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

* CLOCKS
* The edges of benches/lib/clocks.sp (periods of 390.625 ns for ph1, ph1e, ph2
* and ph2d, 781.25 ns for chop and 1562.5 ns for dcp, every edge 100 ps), with
* each time rounded to a whole multiple of 2^-66 s (about 14 zs). ngspice 45
* places a pulse source in its period with floor((t - TD)/PER), and with decimal
* times that quotient rounds down at about one period start in five. The source
* then sets no breakpoint at the end of that rising ramp, the first step crosses
* the whole edge, and at some edges no retry converges. Each time is one exact()
* of a decimal constant, because a time built from other parameters reached the
* source with its last bits changed (doc/failure-conversion-timestep.md).
.func exact(t) {floor(t*73786976294838206464+0.5)/73786976294838206464}

.subckt clockgen vdd vss chop ph1 ph1e ph2 ph2d dcp
Vchop chop_i vss pulse(0 {vdd} 0 {exact(100p)} {exact(100p)} {exact(390.525n)} {exact(781.25n)})
Vph2 ph2_i vss pulse(0 {vdd} {exact(2n)} {exact(100p)} {exact(100p)} {exact(187.9n)} {exact(390.625n)})
Vph2d ph2d_i vss pulse(0 {vdd} {exact(10n)} {exact(100p)} {exact(100p)} {exact(179.9n)} {exact(390.625n)})
Vph1 ph1_i vss pulse(0 {vdd} {exact(198n)} {exact(100p)} {exact(100p)} {exact(187.9n)} {exact(390.625n)})
Vph1e ph1e_i vss pulse(0 {vdd} {exact(198n)} {exact(100p)} {exact(100p)} {exact(185.9n)} {exact(390.625n)})
Vdcpa dcpa_i vss pulse(0 {vdd} {exact(160n)} {exact(100p)} {exact(100p)} {exact(1.9n)} {exact(1562.5n)})
Vdcpb dcpb_i vss pulse(0 {vdd} {exact(1331.875n)} {exact(100p)} {exact(100p)} {exact(1.9n)} {exact(1562.5n)})
Xbchop chop chop_i vdd vss sg13g2_buf_4
Xbph2 ph2 ph2_i vdd vss sg13g2_buf_4
Xbph2d ph2d ph2d_i vdd vss sg13g2_buf_4
Xbph1 ph1 ph1_i vdd vss sg13g2_buf_4
Xbph1e ph1e ph1e_i vdd vss sg13g2_buf_4
Xdcp dcp dcpa_i dcpb_i vdd vss sg13g2_or2_2
.ends clockgen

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

CCA settling from the enable edge at +50 mV full scale
.include benches/lib/clocks.sp
.include benches/lib/shunt.sp
.include benches/lib/cca_load.sp
.include benches/lib/cca_static.sp
.include spice/cca_core.spice
.include spice/sequencer.spice

Vdd vdd 0 {vdd}
Xclk vdd 0 chop ph1 ph1e ph2 ph2d dcp clockgen
Xsh inp inn 0 shunt vin_mv=50

* WAKE-UP
Ven enable_i 0 pwl(0 0 20n 0 20.1n {vdd})
Xben enable enable_i vdd 0 sg13g2_buf_2
Xseq vdd 0 ph1 chop enable bias_en run cca_reset int_reset valid sequencer
Xbias vdd 0 bias_en ib vcm cca_bias
Cw_bias_en bias_en 0 10f ; wire load estimate

* CLOCK GATING
Xgate_chop chop_run chop run vdd 0 sg13g2_and2_1
Xgate_dcp dcp_run dcp run vdd 0 sg13g2_and2_1
Xgate_ph1 ph1_run ph1 run vdd 0 sg13g2_and2_1
Xgate_ph1e ph1e_run ph1e run vdd 0 sg13g2_and2_1
Xgate_ph2 ph2_run ph2 run vdd 0 sg13g2_and2_1

Xdut vdd 0 inp inn outp outn chop_run dcp_run cca_reset bias_en ib vcm cca_core
Vrefp refp 0 0.8
Vvbot vbot 0 0.4
Xload vdd 0 outp outn ph1_run ph1e_run ph2_run refp 0 vbot cca_load

* Power-down start with the virtual grounds and outputs at vdd
.ic v(xdut.vgp)={vdd} v(xdut.vgn)={vdd} v(xdut.ap)={vdd} v(xdut.an)={vdd}

* RECORD
* CI runs 32 us and takes the last quarter as settled. `make settle-long`
* runs 200 us, whose last 16 chop periods set the settled value, and prints
* how far the 32 us estimate lies from it (doc/cca-settle-record.md).
.param record_us=32
.csparam tstop={record_us*1u + 1u}
.control
save v(outp) v(outn) v(chop) v(enable) v(cca_reset) v(xdut.vgp) v(xdut.vgn) v(xdut.ap) v(xdut.an)
tran 1n $&tstop 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata cca_settle.dat v(outp) v(outn) v(chop) v(enable) v(cca_reset) v(xdut.vgp) v(xdut.vgn) v(xdut.ap) v(xdut.an)
.endc
.end

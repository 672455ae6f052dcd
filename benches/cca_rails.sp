CCA common-mode return from either rail, DC path closed
.include benches/lib/shunt.sp
.include benches/lib/cca_static.sp
.include benches/lib/cca_load.sp
.include spice/cca_core.spice

Vdd vdd 0 {vdd}

* The amplifier wakes 20 ns in, as after power-down. With the bias already
* on at the first time point, the start from uic does not converge.
.subckt rails_fixture vdd vss outp outn en_i
Xsh inp inn vss shunt vin_mv=0
Xlev vdd vss chop dcp rst en_unused ph1 ph1e ph2 cca_levels
Xben en en_i vdd vss sg13g2_buf_2
Xbias vdd vss en ib vcm cca_bias
Xdut vdd vss inp inn outp outn chop dcp rst en ib vcm cca_core
Vrefp refp vss 0.8
Vvbot vbot vss 0.4
Xload vdd vss outp outn ph1 ph1e ph2 refp vss vbot cca_load
.ends rails_fixture

* One copy starts with its outputs and virtual grounds at vdd, the other at
* vss. Every other node starts at 0 V.
Ven en_i 0 pwl(0 0 20n 0 20.1n {vdd})
Xhigh vdd 0 hop hon en_i rails_fixture
Xlow vdd 0 lop lon en_i rails_fixture
.ic v(xhigh.xdut.ap)={vdd} v(xhigh.xdut.an)={vdd} v(xhigh.xdut.vgp)={vdd} v(xhigh.xdut.vgn)={vdd}
.ic v(xlow.xdut.ap)=0 v(xlow.xdut.an)=0 v(xlow.xdut.vgp)=0 v(xlow.xdut.vgn)=0

.control
set wr_singlescale
set wr_vecnames
save xhigh.xdut.ap xhigh.xdut.an xhigh.xdut.vgp xhigh.xdut.vgn xhigh.vcm xlow.xdut.ap xlow.xdut.an xlow.xdut.vgp xlow.xdut.vgn xlow.vcm xhigh.xdut.xopen.xamp.tail xlow.xdut.xopen.xamp.tail
tran 1n 200u 0 1u uic
let high_out = (v(xhigh.xdut.ap) + v(xhigh.xdut.an)) / 2
let high_in = (v(xhigh.xdut.vgp) + v(xhigh.xdut.vgn)) / 2
let high_vcm = v(xhigh.vcm)
let low_out = (v(xlow.xdut.ap) + v(xlow.xdut.an)) / 2
let low_in = (v(xlow.xdut.vgp) + v(xlow.xdut.vgn)) / 2
let low_vcm = v(xlow.vcm)
wrdata cca_rails.dat high_out high_in high_vcm low_out low_in low_vcm
.endc
.end

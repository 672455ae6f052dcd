CCA loaded closed-loop band and input noise, DC path closed
.include benches/lib/cca_static.sp
.include benches/lib/cca_load.sp
.include spice/cca_core.spice

Vdd vdd 0 {vdd}
Vsig sh 0 dc 0 ac 1
Xsh sh inp inn 0 cca_shunt_ac
Xlev vdd 0 chop dcp rst en ph1 ph1e ph2 cca_levels
Xbias vdd 0 en ib vcm cca_bias
Xdut vdd 0 inp inn outp outn chop dcp rst en ib vcm cca_core
Vrefp refp 0 0.8
Vvbot vbot 0 0.4
Xload vdd 0 outp outn ph1 ph1e ph2 refp 0 vbot cca_load

* STEADY COMMON MODE
Isteadyvgp 0 xdut.vgp dc {steady_current}
Isteadyvgn 0 xdut.vgn dc {steady_current}

* The band and the spot noise of cca_ac and cca_noise from one settled state
.control
ac dec 40 10k 1G
let gain = mag(v(outp) - v(outn))
meas ac band_gain find gain at=1e6
let corner = band_gain / sqrt(2)
meas ac f3db when gain=corner fall=last
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"
noise v(outp,outn) Vsig lin 1 1.28Meg 1.28Meg
setplot noise1
let density_nv = inoise_spectrum * 1e9
echo "density_nv = $&density_nv"
.endc
.end

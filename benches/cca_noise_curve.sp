CCA input noise, unchopped, DC path closed, whole sweep for the datasheet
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
* The current that holds each virtual ground at the common mode the DC-path
* charge sets in steady state, across the closed path
Isteadyvgp 0 xdut.vgp dc {steady_current}
Isteadyvgn 0 xdut.vgn dc {steady_current}

.noise v(outp,outn) Vsig lin 1 1.28Meg 1.28Meg
.control
run
setplot noise1
let density_nv = inoise_spectrum * 1e9
echo "density_nv = $&density_nv"

* WHOLE SWEEP
* The sweep leaves its integrated plot current, and its spectrum is the one before
noise v(outp,outn) Vsig dec 20 1k 100Meg
setplot previous
let density_nv = inoise_spectrum * 1e9
let freq = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata cca_noise_curve.dat freq density_nv
.endc
.end

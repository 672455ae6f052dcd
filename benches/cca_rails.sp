CCA common-mode return after its outputs are pulled to either rail
.include benches/lib/shunt.sp
.include benches/lib/cca_static.sp
.include benches/lib/cca_load.sp
.include spice/cca_core.spice

Vdd vdd 0 {vdd}

* ENABLE
* The settling transient wakes the amplifier 20 ns in, because a start from
* uic with the bias already on does not converge. The rail test sets
* en_start to 1, so that its own transient starts from the settled point
* with the amplifier running.
.param en_start = 0
Ven en_i 0 dc {vdd} pwl(0 {en_start*vdd} 20n {en_start*vdd} 20.1n {vdd})
Xben en en_i vdd 0 sg13g2_buf_2

* LOADED CORE, DC PATH CLOSED
* cca_open in place of cca_core, so that the switches reach the amplifier's
* own outputs (ap, an) ahead of the output chopper.
Xsh inp inn 0 shunt vin_mv=0
Xlev vdd 0 chop dcp rst en_unused ph1 ph1e ph2 cca_levels
Xbias vdd 0 en ib vcm cca_bias
Xdut vdd 0 inp inn outp outn chop dcp rst en ib vcm vgp vgn vgp vgn cms cms ap an ap an cca_open
Vrefp refp 0 0.8
Vvbot vbot 0 0.4
Xload vdd 0 outp outn ph1 ph1e ph2 refp 0 vbot cca_load

* STEADY COMMON MODE
* The current that holds each virtual ground at the common mode the DC-path
* charge sets in steady state, across the closed path
Isteadyvgp 0 vgp dc {steady_current}
Isteadyvgn 0 vgn dc {steady_current}

* RAIL SWITCHES
* Both outputs are pulled to vdd for 100 ns at 1 us and to vss for 100 ns
* at 4 us, each time from a running amplifier.
.param tup = 1u
.param tdown = 4u
.param tpull = 100n
.csparam tup = {tup}
.csparam tdown = {tdown}
.csparam tpull = {tpull}
Vup up_i 0 pwl(0 0 {tup} 0 {tup + 100p} {vdd} {tup + tpull} {vdd} {tup + tpull + 100p} 0)
Vdown down_i 0 pwl(0 0 {tdown} 0 {tdown + 100p} {vdd} {tdown + tpull} {vdd} {tdown + tpull + 100p} 0)
Xiup upb up_i vdd 0 sg13g2_inv_4
Xbdown down down_i vdd 0 sg13g2_buf_4
Xpup ap upb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 m=1 as=6p ad=6p ps=52u pd=52u
Xpun an upb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 m=1 as=6p ad=6p ps=52u pd=52u
Xdnp ap down 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=3p ad=3p ps=26u pd=26u
Xdnn an down 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=3p ad=3p ps=26u pd=26u

.control
set wr_singlescale
set wr_vecnames
alterparam en_start = 1
reset
save ap an vgp vgn vcm up_i down_i
tran 1n 7u 0 5n
let out_cm = (v(ap) + v(an)) / 2
let out_dm = v(ap) - v(an)
let in_cm = (v(vgp) + v(vgn)) / 2
let ref_cm = v(vcm)
let up = v(up_i)
let down = v(down_i)
wrdata cca_rails.dat out_cm out_dm in_cm ref_cm up down
.endc
.end

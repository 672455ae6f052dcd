Bias start-up after enable or supply ramp

* SUPPLY AND ENABLE
* With ramp_us = 0 the supply is up and en rises at 1 us. Otherwise vdd ramps
* from 0 over ramp_us, and en follows it through the buffer as if tied high.
.param tramp = {max(ramp_us, 1e-3)*1u}
.param tedge = {ramp_us > 0 ? 1n : 1u}
.param trise = {ramp_us > 0 ? tramp : 1u + 100p}
.param vstart = {ramp_us > 0 ? 0 : vdd}
.param tstop = {(ramp_us > 0 ? tramp : 1u) + 30u}
.csparam ramp = {ramp_us}
.csparam tstop = {tstop}
Vdd vdd 0 pwl(0 {vstart} {trise} {vdd})
Veni en_i 0 pwl(0 0 {tedge} 0 {trise} {vdd})
Xben en en_i vdd 0 sg13g2_buf_4

* BIAS AND ITS USERS
Xbias vdd 0 en ib_cca ib_ota1 ib_ota2 vcm vcmo bias
Vsense vdd vdd_cca 0
Xdcca ib_cca ib_cca vdd_cca vdd_cca sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdota1 ib_ota1 ib_ota1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdota2 ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvcm vcm 0 cap_cmim w=15e-6 l=15e-6 m=1
Xcvcmo vcmo 0 cap_cmim w=15e-6 l=15e-6 m=1
Cw_ib_cca ib_cca 0 30f ; wire load estimate
Cw_ib_ota1 ib_ota1 0 30f ; wire load estimate
Cw_ib_ota2 ib_ota2 0 30f ; wire load estimate
Cw_vcm vcm 0 30f ; wire load estimate
Cw_vcmo vcmo 0 30f ; wire load estimate
Cw_en en 0 10f ; wire load estimate

.control
set wr_singlescale
set wr_vecnames
save i(vsense) i(vdd) v(vdd) v(en) v(vcm) v(vcmo)
tran 10n $&tstop 0 20n
wrdata bias_startup.dat i(vsense) v(en) v(vdd)

* OFF CURRENT BEFORE ENABLE
if ramp = 0
  let k = 0
  while time[k] < 0.9u
    let k = k+1
  end
  let off_ua = abs(i(vdd)[k])*1e6
  echo "off_ua = $&off_ua"
end

* FINAL LEVELS
let last = length(time)-1
let iout_ua = abs(i(vsense)[last])*1e6
let idd_ua = abs(i(vdd)[last])*1e6
let vcm_v = v(vcm)[last]
let vcmo_v = v(vcmo)[last]
echo "iout_ua = $&iout_ua"
echo "idd_ua = $&idd_ua"
echo "vcm_v = $&vcm_v"
echo "vcmo_v = $&vcmo_v"
.endc
.end

CCA amplifier open-loop DC gain at mid-scale and full-scale output, and saturation margin
.include benches/lib/cca_static.sp

Vdd vdd 0 {vdd}
* The enable steps 20 ns in for the settling transient. A kit buffer here
* stopped that transient at ss_cold with 'timestep too small' on its
* internal node.
Ven en_i 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
Rben en_i en 1k
Xbias vdd 0 en ib vcm cca_bias
Xamp vdd 0 gp gn ap an ib vcm en cms cms ap an cca_amp
Cw_ap ap 0 25f
Cw_an an 0 25f

* DC FEEDBACK
* The inputs follow the crossed outputs, as through the DC path, so the input
* common mode is the output common mode moved by the steady shift that the
* DC-path charge sets. Vswing sets the differential output, and the transfer
* from it to the amplifier inputs, 1/(1 + A0), gives the open-loop gain.
Esp gsp an swing 0 0.5
Esn gsn ap swing 0 -0.5
Vshp gp gsp dc {cm_shift_v}
Vshn gn gsn dc {cm_shift_v}
Vswing swing 0 dc 0 ac 1

* FULL-SCALE COPIES
* Two more amplifiers held at full-scale output, so that the settling
* transient gives their operating points too, and the ac point reads the
* incremental gain there. The settling transient ramps them out from
* mid-scale once the amplifiers run. Their own supply keeps them out of
* amp_supply_ua.
.subckt full_scale vdd vss en level=0.5
Xbias vdd vss en ib vcm cca_bias
Xamp vdd vss gp gn ap an ib vcm en cms cms ap an cca_amp
Cw_ap ap vss 25f
Cw_an an vss 25f
Esp gsp an swing vss 0.5
Esn gsn ap swing vss -0.5
Vshp gp gsp dc {cm_shift_v}
Vshn gn gsn dc {cm_shift_v}
Vswing swing vss dc {level} ac 1 pwl(0 0 1u 0 20u {level})
.ends full_scale
Vddfs vddfs 0 {vdd}
Xfpos vddfs 0 en full_scale level=0.5
Xfneg vddfs 0 en full_scale level=-0.5

.control
set pmos = ( xmt xm1a xm1b xm2a xm2b xmp1 xmp2 xmpc1 xmpc2 xmb3 xmb3b xmop1 xmop2 )
set nmos = ( xmn1 xmn2 xmc1 xmc2 xmnc1 xmnc2 xmb4 xmb4b xmon1 xmon2 )

* OPEN-LOOP GAIN
op
echo "device margin" > cca_dc_margin_rest.txt
foreach dev $pmos
  let margin = abs(@n.xamp.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xamp.{$dev}.nsg13_lv_pmos[vdss])
  echo "$dev $&margin" >> cca_dc_margin_rest.txt
end
foreach dev $nmos
  let margin = abs(@n.xamp.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xamp.{$dev}.nsg13_lv_nmos[vdss])
  echo "$dev $&margin" >> cca_dc_margin_rest.txt
end
let output_cm = (v(ap) + v(an)) / 2
let input_cm = (v(gp) + v(gn)) / 2
let tail = v(xamp.tail)
let amp_supply_ua = -i(Vdd) * 1e6
print output_cm input_cm tail amp_supply_ua > cca_dc_op.txt
let out_pos = v(xfpos.ap)
let out_neg = v(xfneg.ap)
let swing_pos = v(xfpos.ap) - v(xfpos.an)
let swing_neg = v(xfneg.ap) - v(xfneg.an)
print out_pos out_neg swing_pos swing_neg > cca_dc_full_scale_op.txt
* An ac point at 1 Hz, because tf crashes ngspice once nodesets are given.
ac lin 1 1 1
let a0 = 1 / mag(v(gp) - v(gn)) - 1
let a0_db = db(a0)
print a0_db > cca_dc_gain.txt
let input_pos = mag(v(xfpos.gp) - v(xfpos.gn))
let input_neg = mag(v(xfneg.gp) - v(xfneg.gn))
print input_pos input_neg > cca_dc_full_scale_input.txt

* FULL-SCALE OUTPUT
* Each side is reached by a sweep from the quiescent point, because Newton
* from scratch finds no point at some corners.
set side = pos
foreach end 0.5 -0.5
  let step = $end / 10
  dc Vswing 0 $end $&step
  let last = length(v(ap)) - 1
  let swing = v(ap)[last] - v(an)[last]
  print swing > cca_dc_swing_{$side}.txt
  echo "device margin" > cca_dc_margin_{$side}.txt
  foreach dev $pmos
    let margin = abs(@n.xamp.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xamp.{$dev}.nsg13_lv_pmos[vdss])
    echo "$dev $&margin" >> cca_dc_margin_{$side}.txt
  end
  foreach dev $nmos
    let margin = abs(@n.xamp.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xamp.{$dev}.nsg13_lv_nmos[vdss])
    echo "$dev $&margin" >> cca_dc_margin_{$side}.txt
  end
  set side = neg
end
.endc
.end

CCA input-referred offset from reset release, inputs at 0 mV
.include benches/lib/clocks.sp
.include benches/lib/shunt.sp
.include benches/lib/cca_load.sp
.include benches/lib/cca_static.sp
.include spice/cca_core.spice

Vdd vdd 0 {vdd}
Xclk vdd 0 chop ph1 ph1e ph2 ph2d dcp clockgen
Xsh inp inn 0 shunt vin_mv=0
Xbias vdd 0 en ib vcm cca_bias
Vrst rst_i 0 pwl(0 {vdd} 2.053u {vdd} 2.0531u 0)
Xbrst rst rst_i vdd 0 sg13g2_buf_2
Xben en vdd vdd 0 sg13g2_buf_2
Xdut vdd 0 inp inn outp outn chop dcp rst en ib vcm cca_core
Vrefp refp 0 0.8
Vvbot vbot 0 0.4
Xload vdd 0 outp outn ph1 ph1e ph2 refp 0 vbot cca_load

.tran 1n 12.2u 0 5n uic
.control
save v(outp) v(outn)
run
let demodulated = v(outp) - v(outn)

* Ten samples 1 ns before the ph1e falls of the last 4 us, the value the
* first integrator holds, referred to the input through the nominal gain of
* 10. At the ph1e edge itself the bottom-plate switch kicks the output.
let total = 0
let k = 0
while k < 10
  let sample_time = (21 + k) * 390.625e-9 + 383.0e-9
  meas tran sample find demodulated at=$&sample_time
  let total = total + sample
  let k = k + 1
end
let offset_uv = total / 10 / 10 * 1e6
echo "offset_uv = $&offset_uv"
.endc
.end

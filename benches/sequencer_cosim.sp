Sequencer wake-up timing in ngspice through d_cosim

.include benches/lib/clocks.sp
.include spice/sequencer.spice

* Icarus serves one d_cosim instance a run, so the two enable phases come one
* after the other. The first rising edge lands 1 ns after a ph1 edge, the
* worst phase. The second lands half a ph1 period later in its cycle, and an
* odd number of periods on, so that its cca_reset release falls on the other
* chop parity.
.param ten_a = {198n + 2*tck + 1n}
.param toff = 21u
.param ten_b = {ten_a + 57.5*tck}
.param tstop = {ten_b + 20.5u}
.csparam ten_a = {ten_a}
.csparam toff = {toff}
.csparam ten_b = {ten_b}
.csparam tstop = {tstop}
.csparam tck = {tck}

Vdd vdd 0 {vdd}
Xclk vdd 0 chop ph1 ph1e ph2 ph2d dcp clockgen

* ENABLE
Ven enable_i 0 pwl(0 0 {ten_a} 0 {ten_a + 100p} {vdd} {toff} {vdd} {toff + 100p} 0 {ten_b} 0 {ten_b + 100p} {vdd})
Xben enable enable_i vdd 0 sg13g2_buf_4
Cw_enable enable 0 10f ; wire load estimate

* SEQUENCER
Xseq vdd 0 ph1 chop enable bias_en run cca_reset int_reset valid sequencer
Cw_bias_en bias_en 0 20f ; wire load estimate
Cw_run run 0 20f ; wire load estimate
Cw_cca_reset cca_reset 0 20f ; wire load estimate
Cw_int_reset int_reset 0 20f ; wire load estimate
Cw_valid valid 0 20f ; wire load estimate

.control
save v(chop) v(enable) v(bias_en) v(run) v(cca_reset) v(int_reset) v(valid)
tran 1n $&tstop 0 5n

let half = vecmax(v(chop))/2
let late = 30n
let failures = 0

* POWER-DOWN ON ENABLE LOW
let settle = toff + late
let n = length(time)
let k = 0
while time[k] < settle
  let k = k+1
end
if v(bias_en)[k] > half or v(run)[k] > half or v(valid)[k] > half
  let failures = failures+1
end
if v(cca_reset)[k] < half or v(int_reset)[k] < half
  let failures = failures+1
end

* WAKE-UP, TWICE
* Each output changes once inside its window, so the index of the edge is the
* number of samples before the window plus those still in the old state.
let pass = 0
foreach phase a b
  let pass = pass+1
  if pass = 1
    let tstart = ten_a
    let tend = toff
  else
    let tstart = ten_b
    let tend = tstop
  end
  let before = time lt tstart
  let inside = (time ge tstart) * (time lt tend)
  let i0 = mean(before)*length(before)
  let k = i0 + mean(inside * (v(enable) lt half))*length(time)
  let t0 = time[k]
  let k = i0 + mean(inside * (v(bias_en) lt half))*length(time)
  let bias_en_us = (time[k] - t0)*1e6
  let k = i0 + mean(inside * (v(run) lt half))*length(time)
  let run_us = (time[k] - t0)*1e6
  let k = i0 + mean(inside * (v(cca_reset) gt half))*length(time)
  let cca_reset_us = (time[k] - t0)*1e6
  let chop_level = v(chop)[k]
  let k = i0 + mean(inside * (v(int_reset) gt half))*length(time)
  let int_reset_us = (time[k] - t0)*1e6
  let k = i0 + mean(inside * (v(valid) lt half))*length(time)
  let valid_us = (time[k] - t0)*1e6

  * against the wake-up table, in ph1 periods
  let period_us = tck*1e6
  let slack_us = late*1e6
  if bias_en_us > 2*period_us + slack_us or run_us > 2*period_us + slack_us
    let failures = failures+1
  end
  if cca_reset_us > 23*period_us + slack_us or cca_reset_us < 21*period_us or chop_level > half
    let failures = failures+1
  end
  if int_reset_us > 27*period_us + slack_us or int_reset_us < 26*period_us
    let failures = failures+1
  end
  if valid_us > 50*period_us + slack_us or valid_us > 20 or valid_us < 49*period_us
    let failures = failures+1
  end

  echo "bias_en_{$phase}_us = $&bias_en_us"
  echo "run_{$phase}_us = $&run_us"
  echo "cca_reset_{$phase}_us = $&cca_reset_us"
  echo "int_reset_{$phase}_us = $&int_reset_us"
  echo "valid_{$phase}_us = $&valid_us"
end
echo "failures = $&failures"
.endc
.end

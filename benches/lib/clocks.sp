* Bench clocks: ideal edges buffered by kit cells

.param tck=390.625n tchop={2*tck} tedge=100p

.subckt clockgen vdd vss chop ph1 ph1e ph2 ph2d dcp
* IDEAL EDGES
Vchop chop_i vss pulse(0 {vdd} 0 {tedge} {tedge} {tck-tedge} {tchop})
Vph2 ph2_i vss pulse(0 {vdd} 2n {tedge} {tedge} {188n-tedge} {tck})
Vph2d ph2d_i vss pulse(0 {vdd} 10n {tedge} {tedge} {180n-tedge} {tck})
Vph1 ph1_i vss pulse(0 {vdd} 198n {tedge} {tedge} {188n-tedge} {tck})
Vph1e ph1e_i vss pulse(0 {vdd} 198n {tedge} {tedge} {186n-tedge} {tck})
* dcp alternates halves: 160 ns after the rising edge in even periods,
* 160 ns after the falling edge in odd ones
Vdcpa dcpa_i vss pulse(0 {vdd} 160n {tedge} {tedge} {2n-tedge} {2*tchop})
Vdcpb dcpb_i vss pulse(0 {vdd} {tchop+tck+160n} {tedge} {tedge} {2n-tedge} {2*tchop})

* KIT BUFFERS
Xbchop chop chop_i vdd vss sg13g2_buf_4
Xbph2 ph2 ph2_i vdd vss sg13g2_buf_4
Xbph2d ph2d ph2d_i vdd vss sg13g2_buf_4
Xbph1 ph1 ph1_i vdd vss sg13g2_buf_4
Xbph1e ph1e ph1e_i vdd vss sg13g2_buf_4
Xdcp dcp dcpa_i dcpb_i vdd vss sg13g2_or2_2
.ends clockgen

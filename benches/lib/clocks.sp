* Bench clocks: ideal edges buffered by kit cells

* Periods of 390.625 ns for ph1, ph1e, ph2 and ph2d, 781.25 ns for chop and
* 1562.5 ns for dcp, every edge 100 ps. Each time is rounded to a whole multiple
* of 2^-66 s (about 14 zs). ngspice 45 places a pulse source in its period with
* floor((t - TD)/PER), and with decimal times that quotient rounds down at about
* one period start in five. The source then sets no breakpoint at the end of
* that rising ramp, the first step crosses the whole edge, and at some edges no
* retry converges. Each time is one exact() of a decimal constant, because a
* time built from other parameters reached the source with its last bits
* changed (doc/failure-conversion-timestep.md).
.func exact(t) {floor(t*73786976294838206464+0.5)/73786976294838206464}
.param tck=390.625n

.subckt clockgen vdd vss chop ph1 ph1e ph2 ph2d dcp
* IDEAL EDGES
Vchop chop_i vss pulse(0 {vdd} 0 {exact(100p)} {exact(100p)} {exact(390.525n)} {exact(781.25n)})
Vph2 ph2_i vss pulse(0 {vdd} {exact(2n)} {exact(100p)} {exact(100p)} {exact(187.9n)} {exact(390.625n)})
Vph2d ph2d_i vss pulse(0 {vdd} {exact(10n)} {exact(100p)} {exact(100p)} {exact(179.9n)} {exact(390.625n)})
Vph1 ph1_i vss pulse(0 {vdd} {exact(198n)} {exact(100p)} {exact(100p)} {exact(187.9n)} {exact(390.625n)})
Vph1e ph1e_i vss pulse(0 {vdd} {exact(198n)} {exact(100p)} {exact(100p)} {exact(185.9n)} {exact(390.625n)})
* dcp alternates halves: 160 ns after the rising edge in even periods,
* 160 ns after the falling edge in odd ones
Vdcpa dcpa_i vss pulse(0 {vdd} {exact(160n)} {exact(100p)} {exact(100p)} {exact(1.9n)} {exact(1562.5n)})
Vdcpb dcpb_i vss pulse(0 {vdd} {exact(1331.875n)} {exact(100p)} {exact(100p)} {exact(1.9n)} {exact(1562.5n)})

* KIT BUFFERS
Xbchop chop chop_i vdd vss sg13g2_buf_4
Xbph2 ph2 ph2_i vdd vss sg13g2_buf_4
Xbph2d ph2d ph2d_i vdd vss sg13g2_buf_4
Xbph1 ph1 ph1_i vdd vss sg13g2_buf_4
Xbph1e ph1e ph1e_i vdd vss sg13g2_buf_4
Xdcp dcp dcpa_i dcpb_i vdd vss sg13g2_or2_2
.ends clockgen

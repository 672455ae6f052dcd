* Bench clocks: pulse sources behind a clock driver's output resistance

.param tck=390.625n tchop={2*tck} tedge=100p rdriver=400

.subckt clockgen vdd vss chop ph1 ph1e ph2 ph2d dcp
* EDGES
Vchop chop_i vss pulse(0 {vdd} 0 {tedge} {tedge} {tck-tedge} {tchop})
Vph2 ph2_i vss pulse(0 {vdd} 2n {tedge} {tedge} {188n-tedge} {tck})
Vph2d ph2d_i vss pulse(0 {vdd} 10n {tedge} {tedge} {180n-tedge} {tck})
Vph1 ph1_i vss pulse(0 {vdd} 198n {tedge} {tedge} {188n-tedge} {tck})
Vph1e ph1e_i vss pulse(0 {vdd} 198n {tedge} {tedge} {186n-tedge} {tck})

* dcp alternates halves: 160 ns after the rising edge in even periods,
* 160 ns after the falling edge in odd ones. The two pulses never overlap, so
* the sources in series give their OR.
Vdcpa dcp_i dcpb_i pulse(0 {vdd} 160n {tedge} {tedge} {2n-tedge} {2*tchop})
Vdcpb dcpb_i vss pulse(0 {vdd} {tchop+tck+160n} {tedge} {tedge} {2n-tedge} {2*tchop})

* DRIVER RESISTANCE
* About the output resistance of a sg13g2_buf_4, which drove these nets before.
Rchop chop_i chop {rdriver}
Rph2 ph2_i ph2 {rdriver}
Rph2d ph2d_i ph2d {rdriver}
Rph1 ph1_i ph1 {rdriver}
Rph1e ph1e_i ph1e {rdriver}
Rdcp dcp_i dcp {rdriver}
.ends clockgen

* Bench clocks, dcp part
.subckt clockgen vdd vss chop dcp
Vchop chop_i vss pulse(0 {vdd} 0 100p 100p 390.525n 781.25n)
Vdcpa dcpa_i vss pulse(0 {vdd} 160n 100p 100p 1.9n 1562.5n)
Vdcpb dcpb_i vss pulse(0 {vdd} 1331.875n 100p 100p 1.9n 1562.5n)
Xbchop chop chop_i vdd vss sg13g2_buf_4
Xdcp dcp dcpa_i dcpb_i vdd vss sg13g2_or2_2
.ends clockgen

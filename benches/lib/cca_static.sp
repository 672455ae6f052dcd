* Small-signal fixtures for the CCA benches

* Shunt as its Thevenin equivalent, so that an AC or noise source at sh can
* drive it
.subckt cca_shunt_ac sh inp inn vss
Rshunt sh shp 2m
Rsensep shp sp 0.2
Lsensep sp inp 2n
Rsensen vss sn 0.2
Lsensen sn inn 2n
.ends cca_shunt_ac

* Bias cell with the OTA sinks loaded by diode-connected PMOS as in the OTAs
.subckt cca_bias vdd vss en ib vcm
Xbias vdd vss en ib ib_ota1 ib_ota2 vcm vcmo bias
Xdota1 ib_ota1 ib_ota1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xdota2 ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
Cw_ib ib vss 15f ; wire load estimate
.ends cca_bias

* Static control levels through kit buffers
.subckt cca_levels vdd vss chop dcp rst en ph1 ph1e ph2 chop_level=1 dcp_level=1 rst_level=0
Vchop chop_i vss {chop_level*vdd}
Vdcp dcp_i vss {dcp_level*vdd}
Vrst rst_i vss {rst_level*vdd}
Xbchop chop chop_i vdd vss sg13g2_buf_2
Xbdcp dcp dcp_i vdd vss sg13g2_buf_2
Xbrst rst rst_i vdd vss sg13g2_buf_2
* The enable steps 20 ns in, for the settling transient that a start from
* uic needs. Its DC value holds it high for every operating point.
Ven en_i vss dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
Xben en en_i vdd vss sg13g2_buf_2
Xbph1 ph1 vdd vdd vss sg13g2_buf_2
Xbph1e ph1e vdd vdd vss sg13g2_buf_2
Xbph2 ph2 vss vdd vss sg13g2_buf_2
.ends cca_levels

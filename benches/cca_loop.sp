CCA differential and common-mode loop gain, Middlebrook double injection
.include benches/lib/cca_static.sp
.include benches/lib/cca_load.sp
.include spice/cca_core.spice

Vdd vdd 0 {vdd}
Vrst rst_i 0 0

.subckt loop_fixture vdd vss rst_i gp gn vgp vgn cms cmi ap an dap dan
Vsig sh vss dc 0
Xsh sh inp inn vss cca_shunt_ac
Xlev vdd vss chop dcp rst_unused en ph1 ph1e ph2 cca_levels
Xbrst rst rst_i vdd vss sg13g2_buf_2
Xbias vdd vss en ib vcm cca_bias
Xdut vdd vss inp inn outp outn chop dcp rst en ib vcm gp gn vgp vgn cms cmi ap an dap dan cca_open
Vrefp refp vss 0.8
Vvbot vbot vss 0.4
Xload vdd vss outp outn ph1 ph1e ph2 refp vss vbot cca_load
.ends loop_fixture

* DIFFERENTIAL PROBE
* Series sources between the virtual grounds and the amplifier gates, current
* injected on the virtual-ground side.
Xdm vdd 0 rst_i dgp dgn dvgp dvgn dcms dcms dap dan dap dan loop_fixture
Vdp dgp dvgp dc 0 ac 0
Vdn dgn dvgn dc 0 ac 0
Idp 0 dvgp dc 0 ac 0
Idn 0 dvgn dc 0 ac 0

* COMMON-MODE PROBES
* The whole common-mode loop is broken between the output stage drains and
* the driven outputs. The second break, between the common-mode sense and the
* CMFB gate, serves the cross-check and the loop that is left when the CMFB
* gate is held.
Xcm vdd 0 rst_i cvgp cvgn cvgp cvgn ccms ccmi cap can cdap cdan loop_fixture
Vcp cap cdap dc 0 ac 0
Vcn can cdan dc 0 ac 0
Icp 0 cdap dc 0 ac 0
Icn 0 cdan dc 0 ac 0
Vgc ccmi ccms dc 0 ac 0
Igc 0 ccms dc 0 ac 0

* STEADY COMMON MODE
* The current that holds each virtual ground at the common mode the DC-path
* charge sets in steady state, across the closed path
Isteadydvgp 0 dvgp dc {steady_current}
Isteadydvgn 0 dvgn dc {steady_current}
Isteadycvgp 0 cvgp dc {steady_current}
Isteadycvgn 0 cvgn dc {steady_current}

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(dgp) v(dgn) v(dvgp) v(dvgn) i(vdp) i(vdn) v(cap) v(can) v(cdap) v(cdan) i(vcp) i(vcn) v(ccms) v(ccmi) i(vgc) )

foreach state normal reset
  * OPERATING POINT
  op
  let vgp = v(cvgp)
  let vgn = v(cvgn)
  let outp = v(cap)
  let outn = v(can)
  let tail = v(xcm.xdut.xamp_tail)
  let output_cm = (v(cap) + v(can)) / 2
  let supply_ua = -i(Vdd) / 2 * 1e6
  print vgp vgn outp outn tail output_cm supply_ua > cca_loop_op_{$state}.txt
  let supply = v(vdd)
  set supply = $&supply

  * INJECTION AT BOTH BREAKS
  alter Vdp ac = 0.5
  alter Vdn ac = -0.5
  alter Vcp ac = 1
  alter Vcn ac = 1
  ac dec 20 10 1G
  wrdata cca_loop_{$state}_v.dat $probes
  alter Vdp ac = 0
  alter Vdn ac = 0
  alter Vcp ac = 0
  alter Vcn ac = 0

  alter Idp ac = 0.5
  alter Idn ac = -0.5
  alter Icp ac = 1
  alter Icn ac = 1
  ac dec 20 10 1G
  wrdata cca_loop_{$state}_i.dat $probes
  alter Idp ac = 0
  alter Idn ac = 0
  alter Icp ac = 0
  alter Icn ac = 0

  * INJECTION AT THE CMFB GATE
  alter Vgc ac = 1
  ac dec 20 10 1G
  wrdata cca_loop_{$state}_gv.dat $probes
  alter Vgc ac = 0
  alter Igc ac = 1
  ac dec 20 10 1G
  wrdata cca_loop_{$state}_gi.dat $probes
  alter Igc ac = 0

  * The second pass runs with the reset closed.
  alter Vrst dc = $supply
end
.endc
.end

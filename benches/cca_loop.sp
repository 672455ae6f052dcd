CCA differential and common-mode loop gain, Middlebrook double injection
.include benches/lib/cca_static.sp
.include benches/lib/cca_load.sp
.include spice/dc_path.spice
.include spice/cca_core.spice

Vdd vdd 0 {vdd}
Vrst rst_i 0 0

* One copy for each loop, because ngspice finds no operating point with the
* differential and common-mode probes in the same circuit.
.subckt loop_fixture vdd vss rst_i gp gn vgp vgn cms cmi
Vsig sh vss dc 0
Xsh sh inp inn vss cca_shunt_ac
Xlev vdd vss chop dcp rst_unused en ph1 ph1e ph2 cca_levels
Xbrst rst rst_i vdd vss sg13g2_buf_2
Xbias vdd vss en ib vcm cca_bias
Xdut vdd vss inp inn outp outn chop dcp rst en ib vcm gp gn vgp vgn cms cmi cca_open
Vrefp refp vss 0.8
Vvbot vbot vss 0.4
Xload vdd vss outp outn ph1 ph1e ph2 refp vss vbot cca_load
.ends loop_fixture

* PROBES
* Series sources between the virtual grounds and the amplifier gates, and
* between the common-mode sense and the CMFB gate, with current injection
* on the return side.
Xdm vdd 0 rst_i gp gn vgp vgn dcms dcms loop_fixture
Vpp gp vgp dc 0 ac 0
Vpn gn vgn dc 0 ac 0
Ipp 0 vgp dc 0 ac 0
Ipn 0 vgn dc 0 ac 0
Xcm vdd 0 rst_i cgp cgn cgp cgn cms cmi loop_fixture
Vpc cmi cms dc 0 ac 0
Ipc 0 cms dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(gp) v(gn) v(vgp) v(vgn) v(cmi) v(cms) i(Vpp) i(Vpn) i(Vpc) v(vdd) v(xcm.xdut.ap) v(xcm.xdut.an)
op
* Output common mode for the post script, which rejects a latched point
let output_cm = (v(xcm.xdut.ap) + v(xcm.xdut.an)) / 2
print output_cm > cca_loop_op.txt
let supply = v(vdd)
set supply = $&supply

  * NORMAL OPERATION
  alter Vpp ac = 0.5
  alter Vpn ac = -0.5
  ac dec 20 1k 1G
  alter Vpp ac = 0
  alter Vpn ac = 0
  alter Ipp ac = 0.5
  alter Ipn ac = -0.5
  ac dec 20 1k 1G
  alter Ipp ac = 0
  alter Ipn ac = 0
  alter Vpc ac = 1
  ac dec 20 1k 1G
  alter Vpc ac = 0
  alter Ipc ac = 1
  ac dec 20 1k 1G
  alter Ipc ac = 0
  let tv = -(ac1.v(vgp) - ac1.v(vgn)) / (ac1.v(gp) - ac1.v(gn))
  let ifwd = -ac2.i(vpp) + ac2.i(vpn)
  let ti = (1 + ac2.i(vpp) - ac2.i(vpn)) / ifwd
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata cca_loop_dm.dat loop_re loop_im
  let tv = -ac3.v(cms) / ac3.v(cmi)
  let ifwd = -ac4.i(vpc)
  let ti = (1 + ac4.i(vpc)) / ifwd
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata cca_loop_cm.dat loop_re loop_im

  alter Vrst dc = $supply
  * RESET CLOSED
  alter Vpp ac = 0.5
  alter Vpn ac = -0.5
  ac dec 20 1k 1G
  alter Vpp ac = 0
  alter Vpn ac = 0
  alter Ipp ac = 0.5
  alter Ipn ac = -0.5
  ac dec 20 1k 1G
  alter Ipp ac = 0
  alter Ipn ac = 0
  alter Vpc ac = 1
  ac dec 20 1k 1G
  alter Vpc ac = 0
  alter Ipc ac = 1
  ac dec 20 1k 1G
  alter Ipc ac = 0
  let tv = -(ac5.v(vgp) - ac5.v(vgn)) / (ac5.v(gp) - ac5.v(gn))
  let ifwd = -ac6.i(vpp) + ac6.i(vpn)
  let ti = (1 + ac6.i(vpp) - ac6.i(vpn)) / ifwd
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata cca_loop_dm_reset.dat loop_re loop_im
  let tv = -ac7.v(cms) / ac7.v(cmi)
  let ifwd = -ac8.i(vpc)
  let ti = (1 + ac8.i(vpc)) / ifwd
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata cca_loop_cm_reset.dat loop_re loop_im
.endc
.end

First integrator OTA loops, integrating phase
.include spice/integrator.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vota vdd vdd_ota 0
* BIAS
* The enable steps 20 ns in for the settling transient, because a start
* from uic with the bias already on does not converge. Its DC value holds it
* high for the operating point.
Ven en_i 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
Rben en_i en 1k
Xbias vdd 0 en ib_cca ib ib_other vcm vcmo bias
Xload_cca ib_cca ib_cca vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xload_other ib_other ib_other vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vrefp refp_s 0 0.8
Vrefn refn_s 0 0
Rrefp refp_s refp 50
Rrefn refn_s refn 50
Vu u_s 0 0.4
Ru u_s u 5k

* STATIC PHASE LEVELS FROM KIT CELLS
* ph2 and da high, ph1, ph1e, chop and rst low
Xhi hi vdd vdd 0 sg13g2_buf_1
Xlo lo 0 vdd 0 sg13g2_buf_1

* INTEGRATING-PHASE NETWORK OF INT1, BOTH SIDES
Xs1p u lp lo hi vdd 0 tgate wn=6u wp=6u
Xs1n u ln lo hi vdd 0 tgate wn=6u wp=6u
Xs2p rp vcmi lo hi vdd 0 tgate wn=4u wp=4u
Xs2n rn vcmi lo hi vdd 0 tgate wn=4u wp=4u
XCsp rp lp cap_cmim w=18.26u l=18.26u m=1
XCsn rn ln cap_cmim w=18.26u l=18.26u m=1
Xs3p rp gp hi lo vdd 0 tgate wn=4u wp=4u
Xs3n rn gn hi lo vdd 0 tgate wn=4u wp=4u
XMdap lp lo refp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdan ln hi refn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdbp ln hi refp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdbn lp lo refn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCip gp outp cap_cmim w=40.82u l=40.82u m=1
XCin gn outn cap_cmim w=40.82u l=40.82u m=1
Xrstp gp outp lo hi vdd 0 tgate wn=2u wp=2u
Xrstn gn outn lo hi vdd 0 tgate wn=2u wp=2u
Xcip0 gp ain hi lo vdd 0 tgate wn=20u wp=20u
Xcin0 gn aip hi lo vdd 0 tgate wn=20u wp=20u
Xcip1 gp aip lo hi vdd 0 tgate wn=20u wp=20u
Xcin1 gn ain lo hi vdd 0 tgate wn=20u wp=20u
Xota vdd_ota 0 aip ain op on ib vcmo vcmi vbn vbn cmx cmy ota
XCd vcmi 0 cap_cmim w=25.82u l=25.82u m=1
XCnp aip op cap_cmim w=10.6u l=10.6u m=1
XCnn ain on cap_cmim w=10.6u l=10.6u m=1
Xcop0 opy outp hi lo vdd 0 tgate wn=20u wp=20u
Xcon0 ony outn hi lo vdd 0 tgate wn=20u wp=20u
Xcop1 opy outn lo hi vdd 0 tgate wn=20u wp=20u
Xcon1 ony outp lo hi vdd 0 tgate wn=20u wp=20u
Cw_aip aip 0 20f ; wire load estimate
Cw_ain ain 0 20f ; wire load estimate
Cw_op op 0 20f ; wire load estimate
Cw_on on 0 20f ; wire load estimate
Cw_vcmi vcmi 0 15f ; wire load estimate

* NEXT STAGE DURING PH2
* INT2 sampling switch and the summing-cap switch are open, so only their off capacitance and
* the wire remain.
Xn2p outp nlp lo hi vdd 0 tgate wn=4u wp=4u
Xn2n outn nln lo hi vdd 0 tgate wn=4u wp=4u
XCn2p nrp nlp cap_cmim w=11.55u l=11.55u m=1
XCn2n nrn nln cap_cmim w=11.55u l=11.55u m=1
Rn2p nrp vcmo 10k
Rn2n nrn vcmo 10k
Xsump outp slp lo hi vdd 0 tgate wn=4u wp=4u
Xsumn outn sln lo hi vdd 0 tgate wn=4u wp=4u
XCsump ssp slp cap_cmim w=18.26u l=18.26u m=1
XCsumn ssn sln cap_cmim w=18.26u l=18.26u m=1
Cssp ssp 0 200f
Cssn ssn 0 200f
* The far plates of the summing caps have no DC path, which leaves the
* operating point's matrix singular.
Rssp ssp 0 100meg
Rssn ssn 0 100meg
Cw_outp outp 0 30f ; wire load estimate
Cw_outn outn 0 30f ; wire load estimate

* DC STATE
* The integrating capacitors leave the summing nodes without a DC path, so 1 GH chokes hold
* them at vcmi for the operating point. They are open above 1 kHz.
Lbp gp vcmi 1G
Lbn gn vcmi 1G
* In the settling transient the chokes are open, so 10 MOhm beside each
* brings the summing nodes to vcmi (tens of microseconds). It is over a
* thousand times the impedance of Ci where the loops cross unity.
Rbp gp vcmi 10meg
Rbn gn vcmi 10meg

* LOOP BREAKS
* Differential loop at the OTA outputs, CMFB loop between its diode and the PMOS tail.
Vbp opy op dc 0 ac 0
Vbn ony on dc 0 ac 0
Ibp 0 opy dc 0 ac 0
Ibn 0 ony dc 0 ac 0
Vbc cmy cmx dc 0 ac 0
Ibc 0 cmy dc 0 ac 0

.control
save v(op) v(on) v(opy) v(ony) v(cmx) v(cmy) i(Vbp) i(Vbn) i(Vbc) i(Vota)
op
let ota_ua = i(Vota)*1e6
echo "ota_ua = $&ota_ua"

* Plots are named by their own sets, because the settled start runs an
* operating point of its own first.

* differential, voltage then current injection
alter Vbp acmag=1
alter Vbn acmag=-1
ac dec 40 10k 10g
set dm_v = $curplot
alter Vbp acmag=0
alter Vbn acmag=0
alter Ibp acmag=1
alter Ibn acmag=-1
ac dec 40 10k 10g
set dm_i = $curplot
alter Ibp acmag=0
alter Ibn acmag=0

* CMFB loop, voltage then current injection
alter Vbc acmag=1
ac dec 40 10k 10g
set cm_v = $curplot
alter Vbc acmag=0
alter Ibc acmag=1
ac dec 40 10k 10g
set cm_i = $curplot

* loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv_dm = -({$dm_v}.v(op) - {$dm_v}.v(on))/({$dm_v}.v(opy) - {$dm_v}.v(ony))
let iv_dm = ({$dm_i}.i(Vbp) - {$dm_i}.i(Vbn))/2
let ti_dm = iv_dm/(1 - iv_dm)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -{$cm_v}.v(cmx)/{$cm_v}.v(cmy)
let ti_cm = {$cm_i}.i(Vbc)/(1 - {$cm_i}.i(Vbc))
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let t_dm_re = real(t_dm)
let t_dm_im = imag(t_dm)
let t_cm_re = real(t_cm)
let t_cm_im = imag(t_cm)
set wr_singlescale
set wr_vecnames
wrdata loop.txt t_dm_re t_dm_im t_cm_re t_cm_im
.endc
.end

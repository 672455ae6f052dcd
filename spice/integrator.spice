* TRANSMISSION GATE
.subckt tgate a b on onb vdd vss wn=1u wp=1u
XMn a on b vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMp a onb b vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends tgate

* FIRST INTEGRATOR
* Cs1 0.5 pF and Ci1 2.5 pF per side (c1 = 0.2). The DAC pair da/db picks refp or refn for
* each Cs1 bottom plate during ph2d. OTA1 sits between an input and an output chopper.
.subckt int1 vdd vss inp inn outp outn refp refn ph1 ph1b ph1e ph1eb ph2 ph2b da dab db dbb
+ chop chopb rst rstb ib vcmo
* sampling, bottom plate on ph1e
Xs1p inp lp ph1 ph1b vdd vss tgate wn=6u wp=6u
Xs1n inn ln ph1 ph1b vdd vss tgate wn=6u wp=6u
Xs2p rp vcmi ph1e ph1eb vdd vss tgate wn=4u wp=4u
Xs2n rn vcmi ph1e ph1eb vdd vss tgate wn=4u wp=4u
XCsp rp lp cap_cmim w=18.26u l=18.26u m=1
XCsn rn ln cap_cmim w=18.26u l=18.26u m=1

* integrating phase
Xs3p rp gp ph2 ph2b vdd vss tgate wn=4u wp=4u
Xs3n rn gn ph2 ph2b vdd vss tgate wn=4u wp=4u

* reference DAC
XMdap lp dab refp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdan ln da refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdbp ln dbb refp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdbn lp db refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integrating capacitors and their reset
XCip gp outp cap_cmim w=40.82u l=40.82u m=1
XCin gn outn cap_cmim w=40.82u l=40.82u m=1
Xrstp gp outp rst rstb vdd vss tgate wn=2u wp=2u
Xrstn gn outn rst rstb vdd vss tgate wn=2u wp=2u

* input chopper
* The switches see the OTA gate capacitance inside the loop, so they are wide to keep that pole
* above 150 MHz at ss_cold.
Xcip0 gp ain chopb chop vdd vss tgate wn=20u wp=20u
Xcin0 gn aip chopb chop vdd vss tgate wn=20u wp=20u
Xcip1 gp aip chop chopb vdd vss tgate wn=20u wp=20u
Xcin1 gn ain chop chopb vdd vss tgate wn=20u wp=20u

* OTA1, 200 uA tail
Xota vdd vss aip ain op on ib vcmo vcmi vbn vbn cmf cmf ota
XCd vcmi vss cap_cmim w=25.82u l=25.82u m=1

* chop-leak neutralization
* Each input device's gate-drain capacitance joins an OTA input to the opposite output, and
* every chop swap moved its charge from one Ci1 to the other (12.5% of the state at tt). These
* 168 fF carry the opposite charge and leave -1.8 to +2.9% over the corners.
XCnp aip op cap_cmim w=10.6u l=10.6u m=1
XCnn ain on cap_cmim w=10.6u l=10.6u m=1

* output chopper
Xcop0 op outp chopb chop vdd vss tgate wn=20u wp=20u
Xcon0 on outn chopb chop vdd vss tgate wn=20u wp=20u
Xcop1 op outn chop chopb vdd vss tgate wn=20u wp=20u
Xcon1 on outp chop chopb vdd vss tgate wn=20u wp=20u

* wire loads
Cw_aip aip vss 20f ; wire load estimate
Cw_ain ain vss 20f ; wire load estimate
Cw_op op vss 20f ; wire load estimate
Cw_on on vss 20f ; wire load estimate
Cw_vcmi vcmi vss 15f ; wire load estimate
.ends int1

* SECOND INTEGRATOR
* Cs2 0.2 pF and Ci2 0.5 pF per side (c2 = 0.4). The Cs2 bottom plates are shorted to each other
* during ph2, which transfers the differential charge alone.
.subckt int2 vdd vss inp inn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b rst rstb ib vcmo
* sampling, bottom plate on ph1e
Xs1p inp lp ph1 ph1b vdd vss tgate wn=4u wp=4u
Xs1n inn ln ph1 ph1b vdd vss tgate wn=4u wp=4u
Xs2p rp vcmi ph1e ph1eb vdd vss tgate wn=2u wp=2u
Xs2n rn vcmi ph1e ph1eb vdd vss tgate wn=2u wp=2u
XCsp rp lp cap_cmim w=11.55u l=11.55u m=1
XCsn rn ln cap_cmim w=11.55u l=11.55u m=1

* integrating phase
Xs3p rp gp ph2 ph2b vdd vss tgate wn=2u wp=2u
Xs3n rn gn ph2 ph2b vdd vss tgate wn=2u wp=2u
Xs4 lp ln ph2 ph2b vdd vss tgate wn=2u wp=2u

* integrating capacitors and their reset
XCip gp outp cap_cmim w=18.26u l=18.26u m=1
XCin gn outn cap_cmim w=18.26u l=18.26u m=1
Xrstp gp outp rst rstb vdd vss tgate wn=2u wp=2u
Xrstn gn outn rst rstb vdd vss tgate wn=2u wp=2u

* OTA2, 100 uA tail
Xota vdd vss gn gp outp outn ib vcmo vcmi vbn vss cmf cmf ota
XCd vcmi vss cap_cmim w=25.82u l=25.82u m=1

* wire loads
Cw_gp gp vss 15f ; wire load estimate
Cw_gn gn vss 15f ; wire load estimate
Cw_vcmi vcmi vss 15f ; wire load estimate
.ends int2

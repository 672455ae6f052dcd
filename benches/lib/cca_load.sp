.subckt cca_tg a b g gb vdd vss
Xn a g b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xp a gb b vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=1.6p ad=1.6p ps=12u pd=12u
.ends cca_tg

.subckt cca_load vdd vss inp inn ph1 ph1e ph2 refp refn vbot
Xi1 ph1b ph1 vdd vss sg13g2_inv_2
Xi1e ph1eb ph1e vdd vss sg13g2_inv_2
Xi2 ph2b ph2 vdd vss sg13g2_inv_2

* SAMPLING
Xsp inp tp ph1 ph1b vdd vss cca_tg
Xsn inn tn ph1 ph1b vdd vss cca_tg
Xcsp tp bp cap_cmim w=18.26u l=18.26u m=1
Xcsn tn bn cap_cmim w=18.26u l=18.26u m=1
Xbp bp vbot ph1e ph1eb vdd vss cca_tg
Xbn bn vbot ph1e ph1eb vdd vss cca_tg

* INTEGRATING PHASE
* The plates are parked on the reference in ph2, so each ph1 opens with the
* full kick of a DAC level against the CCA output.
Xdp tp refp ph2 ph2b vdd vss cca_tg
Xdn tn refn ph2 ph2b vdd vss cca_tg
Xvp bp vbot ph2 ph2b vdd vss cca_tg
Xvn bn vbot ph2 ph2b vdd vss cca_tg
.ends cca_load

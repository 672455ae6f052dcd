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

* DAC PATTERN
* The plates swap references in every other modulator cycle, as the bits of
* a small input mostly alternate. The output is read once a cycle over an
* even number of cycles, so the kicks cancel at either phase of the pattern,
* and CHO turns the one sign that the amplifier then sees into chop-rate
* ripple that the same reading removes. The flip-flop toggles as ph2 falls,
* and holds still in the benches with static phases.
Xswap swap swapb ph2b swapb vdd vdd vss sg13g2_dfrbp_1
Xgs0 keepb ph2 swapb vdd vss sg13g2_nand2_1
Xgs1 keep keepb vdd vss sg13g2_inv_1
Xgx0 crossb ph2 swap vdd vss sg13g2_nand2_1
Xgx1 cross crossb vdd vss sg13g2_inv_1

* INTEGRATING PHASE
Xdp tp refp keep keepb vdd vss cca_tg
Xdn tn refn keep keepb vdd vss cca_tg
Xxp tp refn cross crossb vdd vss cca_tg
Xxn tn refp cross crossb vdd vss cca_tg
Xvp bp vbot ph2 ph2b vdd vss cca_tg
Xvn bn vbot ph2 ph2b vdd vss cca_tg
.ends cca_load

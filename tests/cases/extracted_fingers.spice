* core, extracted by Magic
.subckt core vdd vss vgp an gp
X1 d1 gp s1 vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X2 s1 gp d1 vdd sg13_lv_pmos ad=3p pd=8u as=5p ps=10u w=2u l=1u pre_layout=0
X3 d1 gp s1 vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X4 d1 gp s2 vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X5 vgp an cap_cmim l=16.33u w=16.33u
Cw0 d1 s2 3e-16
Cw1 d1 vss 2f
Cw2 vgp an 3e-16
Cw3 s1 s2 6e-16
Rfloat0 s2 0 1e15
.ends core

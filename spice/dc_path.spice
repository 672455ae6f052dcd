.subckt dc_path vdd vss a b c cb
Xs1 vdd vss a n1 c cb rseg
Xs2 vdd vss n1 n2 c cb rseg
Xs3 vdd vss n2 n3 c cb rseg
Xs4 vdd vss n3 n4 c cb rseg
Xs5 vdd vss n4 n5 c cb rseg
Xs6 vdd vss n5 b c cb rseg
.ends dc_path

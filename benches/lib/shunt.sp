* Shunt and Kelvin sense lines
* The load current is a source into the 2 mOhm shunt, so vin_mv = 40 means 20 A.
* Each sense line is a bond wire and trace: 0.2 Ohm, 2 nH.

.subckt shunt inp inn vss vin_mv=0
Iload vss shp dc {vin_mv*1m/2m}
Rshunt shp vss 2m
Rsensep shp sp 0.2
Lsensep sp inp 2n
Rsensen vss sn 0.2
Lsensen sn inn 2n
.ends shunt

.subckt cca_core vdd vss inp inn outp outn chop dcp rst en ib vcm
Xopen vdd vss inp inn outp outn chop dcp rst en ib vcm vgp vgn vgp vgn cms cms ap an ap an cca_open
.ends cca_core

# Drawn CCA core

The CCA core (cell cca_open) and the bias generator (cell bias) are drawn in Magic by one script, layout/cca_core.tcl. It places the kit's device generators and the kit's standard cells and draws every wire itself. Each block is a cell of its own with its origin at its lower-left corner, and it records the rectangles of its external nets, which the assembly at the end of the script reads to place its wires. `make layout` runs the script and then layout/marks.py, which adds the EXTBlock (111/0) and nSD (7/0) layers that Magic leaves out of its GDS for rhigh and rppd (the kit's PCells draw nSD coincident with pSD, and EXTBlock 0.02 um outside it). The GDS goes to build/gds and is never committed.

![Drawn CCA core](cca_core_layout.png)

The picture is written by `make layout-picture` (layout/picture.py, KLayout with the kit's layer properties).

## Floorplan

| Block | Cell | Size (um) | Place in the core |
|---|---|---|---|
| CCA amplifier | cca_amp | 176 x 174 | right of the capacitor array, inputs level with its virtual-ground pins |
| Input and feedback capacitors | cap_array | 154.9 x 187.2 | centre left |
| DC paths and feedback reset | dc_pair | 558.6 x 179.6 | across the top |
| Chop phases, reset hold, switch drive | core_logic | 58.7 x 22.9 | bottom left, one row of kit cells |
| Input chopper CHI | chopper_n | 11.8 x 6.9 | beside the array's cip and cin pins |
| Output chopper CHO | chopper | 25.6 x 7.1 | above the amplifier's outputs |
| Bias generator | bias | 91.8 x 74.5 | its own cell, not placed in the core |

The core is 711.7 x 470.3 um (0.335 mm2), of which the DC paths take a third. The area to the lower right of the DC paths is empty: we have not compacted the floorplan.

cca_open keeps the loop-break pins of the schematic. The virtual-ground wires (vgp, vgn) stop 1.8 um short of the amplifier's inputs (gp, gn), and the output-stage drains (dap, dan) and the CMFB sense and input (cms, cmi) are separate ports. cca_core joins them one level up in SPICE, so that cca_loop can open both loops of the extracted core at the same places as on the schematic.

## Matching

- The NMOS row of the amplifier sits on a substrate-tie strip. The two 20 um tall pairs (XMC1/XMC2, XMCD1/XMCD2) reach 20.6 um above it, so each also has a 0.8 um tie column in the gap on its outer side, joined to the strip and mirrored with its pair, which keeps every part of N+Activ within 20 um of a tie (LU.b).
- Input quad M1A, M2A, M2B, M1B in an ABBA row with a two-finger dummy at each end, in one n-well tied to the tail.
- Every pair of the two amplifier halves mirrored about the amplifier's axis, resistors and capacitors included. The centre devices (MEN, MND0, MND1, MB2, MB6, MB9, RB2) and the cmg/cmd tracks are not symmetric.
- Capacitor array of 6 x 8 units of 16.33 um: the active 4 x 6 core has columns P, N, N, P, the two Cfb units sit side by side in row 4 and two inner dummies at their point images, and a ring of dummy units surrounds them. Every active unit has the same TopMetal1 tab onto its column's trunk, and each trunk has a vss shield beside it and a Metal5 vss plane below.
- The 192 rhigh strips of the two DC paths stand in one row at 3.23 um pitch, alternating between the paths, each drawn as its own device with the schematic's length (20, 60, twelve of 152.4, 60 and 20 um) and `bar 0`. Each rseg's switch pair sits under the strips where that segment starts.
- CHI and CHO are rows of switches with the two inputs' devices on either side of the row's centre. They are placed apart, not mirrored about one axis.
- In the bias, M2 (four units) and M1 form a common-centroid row with dummies, the output mirrors follow in the same row and orientation, the cascodes sit above in the same order, and M3/M4 are an ABBA pair.

The amplifier's resistors are drawn in series segments to fit its resistor row (RQ and RS 8 x 21.25 um, RZ 2 x 15 um, RB2 2 x 18.5 um, RCD 2 x 22.5 um); the LVS merges them and compares the total length.

## Checks

`signoff run signoff/cca_core.toml` (kind analog, the locked cca_core limits) ran on this layout:

| Check | Result |
|---|---|
| drc | 0 errors in the kit's KLayout deck on cca_open and bias (density and antenna rules are not run) |
| latch-up distance (LU.b, each part) | none of N+Activ outside NWell lies more than 20 um from a substrate tie in cca_open or bias. The kit's deck, which signoff runs, flags only an N+Activ shape that lies beyond 20 um as a whole, so this was read from a one-off KLayout run on the GDS of this layout (N+Activ less the contacted ties grown by 20 um), which CI does not run |
| lvs | both cells match their schematics (cca_open against spice/cca_open.spice with every level below it) |
| pex | capacitance only |
| cca_bandwidth (extracted) | 10.56 MHz at tt, 8.93 ss_cold, 8.94 ss_hot, 12.67 ff_cold, 13.12 ff_hot, against at least 6 |

No LEF is written, because nothing places the core yet.

signoff/nanchop.toml simulates the drawn bias from its extracted netlist and the core from a merged copy of signoff's extraction (layout/merge_extracted.py, `make extracted`), in which parallel fingers are one device and couplings under 0.5 fF are grounded outside the signal nets. The merged copy agrees with the full extraction at tt within 0.03% on bandwidth and gain and 0.3 uV on the offset statistics, and took 1.06 times the schematic's time in a cca_settle run at tt (239 s against 225 s) when the merge was first tried (doc/extracted-core-merge.md).

## Extracted wiring

Capacitance of the wiring on the core's nets, from the netlist that `signoff extract signoff/cca_core.toml cca_open` writes (MIM devices left out).

| Net | P side (fF) | N side (fF) |
|---|---|---|
| virtual ground (vgp, vgn) | 189.1 | 187.5 |
| amplifier input (gp, gn) | 38.5 | 38.2 |
| Cin bottom plate (cip, cin) | 279.5 | 265.3 |
| driven output (ap, an) | 238.0 | 230.6 |
| output-stage drain (dap, dan) | 63.6 | 65.2 |

| Coupling | fF |
|---|---|
| vgp to an, vgn to ap (in parallel with Cfb) | 1.711, 1.709 |
| vgp to ap, vgn to an (against Cfb) | 0.467, 0.112 |
| vgp to vgn | 2.84 |

The coupling from each virtual ground to the output on its own side differs by 0.36 fF between the sides, within the 0.5 fF planned. In the channel between the array and the amplifier the outputs cross under the virtual grounds on Metal2, below a vss plate on Metal3, which took the two couplings down from 0.53 and 0.23 fF. The schematic's wire-load estimates (20 fF on each virtual ground, 25 fF on each output) were well below these figures. The extra capacitance on the virtual grounds lowers the feedback factor from about 0.085 to 0.082.

## Open points

- The virtual-ground wires between the array and the amplifier, and up to the DC paths, have no shields alongside them. Only their crossing with the outputs is shielded.
- The floorplan is not compacted.
- The two reset switches stand side by side, not mirrored, so rst and rstb couple 0.55 and 0.49 fF to vgp and vgn.
- Antenna, density and LEF checks were not run.

# Latch-up distance in the amplifier's NMOS row

## What failed

Rule LU.b of the kit allows no part of N+Activ outside NWell to lie more than 20 um from a substrate tie. In the drawn amplifier the only ties of the NMOS row were the strip under it, 0.6 um below the diffusions. The two pairs with 20 um fingers, XMC1/XMC2 and XMCD1/XMCD2, reach 20.6 um above the strip's top edge, so the top 0.6 um of each of the four devices lay beyond 20 um: four shapes, at x = 301.1, 329.6, 366.4 and 394.9 um, y = 126.4 um in cca_open.

`signoff run signoff/cca_core.toml` passed DRC all the same. The kit's KLayout deck flags an N+Activ shape only when the whole shape lies beyond the grown ties, and each of these devices touches the strip's 20 um reach along most of its height.

## Cause and fix

A tie strip on one side of a row covers devices up to about 19 um tall, and the NMOS row has 20 um fingers. A second strip above the row has no room, because the gate straps and the gate stubs to the channel above fill that space. Each 20 um device now has a tie column, 0.8 um wide, in the 1.5 um gap on its outer side. The column runs from the strip to the top of the diffusion, carries contacts along its whole height, and is mirrored with its pair (amp_tap_columns in layout/cca_core.tcl). It stands 0.35 um from the diffusions on either side.

With the columns, a KLayout run on the GDS (N+Activ outside NWell, less the contacted ties grown by 20 um) leaves nothing in cca_open or bias. That run is one-off, and CI does not make it. `signoff run signoff/cca_core.toml` then passed DRC, LVS and the extracted bandwidth at all five corners (8.93 to 13.12 MHz). In the extraction, the output-stage drains dap and dan, whose edge strips in XMON1 and XMON2 face two of the columns 0.35 um away, gained 1.0 and 0.9 fF to vss. No other net listed in doc/layout.md changed.

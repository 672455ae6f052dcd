# First assembly of the drawn core

## What failed

Each block (amplifier, capacitor array, DC paths, logic row, choppers) matched its own schematic and was clean in the kit's DRC deck before the assembly. The first assembled cca_open did not match: first the virtual grounds were shorted together, then the logic row, the input chopper and the output chopper were cut off from their supplies and gates, and the ports inp and inn lacked their switches. After those were mended the kit's deck found 40 errors, all in the assembly's own wires.

## Causes and fixes

- **Shield on the same metal.** A vss line on Metal4 was run across both virtual-ground wires, which were on Metal4 too. The shield now is a Metal3 plate under the crossing with the outputs, which pass below it on Metal2.
- **Placement by the bounding box.** Magic's `getcell` puts an instance's bounding-box corner at the point given, not its origin. The amplifier, the array and the DC paths start at their origin, but the logic row and the choppers reach below and left of theirs, so they landed up to 5 um away from where their pins were computed. Blocks are now placed with `getcell CELL child 0 0`.
- **Port labels on bare space.** A label in the top cell over metal of a subcell did not become a port of that net. Each port label now paints its own rectangle of the pin's metal.
- **Via pads.** Stacked vias of 0.36 um left intermediate pads under the 0.144 um2 minimum metal area (M2.d, M3.d, M4.d). They are 0.4 um now. Vias stacked onto the array's pins came within 0.22 um of the array's own vias (V3.b, V4.b): the wires now leave the pin on its own metal before they change layer, and the array's vss pads, which carry Metal5 already, get no via of ours. Vias onto the DC paths' Metal2 pins came too close to its Metal3 lines (M3.b) and now sit 2 um below the block.

After these, `signoff run signoff/cca_core.toml` passed DRC, LVS and the extracted bandwidth at all five corners.

# Sequencer in d_cosim: doubled ph1 count and outputs before the first edge

The sequencer runs rtl/sequencer.sv in Icarus through one d_cosim instance (spice/sequencer.spice). Three faults were found in its first ngspice runs, none of them in the Icarus testbench.

## Every ph1 edge counted twice

The input adc_bridge first had in_low = 0.4 vdd and in_high = 0.6 vdd. An input between the two is passed on as unknown, so every rising ph1 edge reached Icarus as 0 to x and then x to 1, and Verilog counts both as a positive edge. The counter ran at twice the rate, and valid rose 25 ph1 periods after enable instead of 50. The bridge now has a single threshold (in_low = in_high = vdd/2), so no input passes through the unknown state.

## Outputs wrong until the first ph1 edge

The flops reset asynchronously on the falling edge of enable. When enable is already low at time zero, Icarus sees no falling edge, the flops stay unknown, and d_cosim handed 0 to the bridges. cca_reset therefore read low (released) until the first ph1 edge, about 200 ns. The RTL now also gates every output with enable (bias_en, run and valid are ANDed with it, cca_reset and int_reset ORed with its inverse), so the outputs sit in power-down from the first instant enable is low. In silicon the reset is level-sensitive, so this changes nothing there.

Note that enable must still be held low while vdd ramps. Without a falling edge or a ph1 edge while enable is low the counter is never cleared in simulation, and in silicon the flops power up in an unknown state.

## Port order of the d_cosim lists

We first reversed both node lists, taking the first node as the highest bit. With single-bit ports, ngspice's Icarus shim maps the nodes onto the module's ports in declaration order (checked with a three-input module whose outputs copy its inputs). The highest-bit rule applies inside a vector port. Reversed, ph1 drove the enable port and the sequencer never left power-down.

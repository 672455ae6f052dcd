# Whole-macro conversion stopped with 'timestep too small'

## What failed

The conversion deck stopped with 'timestep too small' in most runs, always within half a nanosecond of a ph1 edge. At tt and +40 mV under the first configuration it stopped at 40.82 us every time. After the time-step changes of the simulation profile (xtrtol, TMAX 10 ns) it stopped at tt -40 mV (12.31 us), ss_cold +40 mV (49.61 us), and at 26.56 us at tt +40 mV with TMAX 2 ns. The message named `inp`, `refp`, `refn`, `xshunt.sn` or no node at all.

The named node is no clue. ngspice reports the first node, in netlist order, that fails the convergence test, and those bench nodes come first in the deck.

With the charge tolerance back at its default, two stops were left in the last clean-clone CI run: ff_cold +40 mV at 12.31 us and ff_hot -40 mV at 39.65 us. With the bench clocks driven from their sources through 400 Ohm instead of kit buffers, ff_hot -40 mV runs to the end, but ff_cold +40 mV stops at 31.84 us, ff_cold -40 mV at 63.48 us and tt +40 mV at 15.43 us.

## First cause: the charge tolerance

The configuration had loosened `chgtol` to 1e-13 C. The truncation-error test allows a charge error of about reltol times trtol times the larger of the charge and chgtol in each step, so with trtol 30 any charge below 0.1 pC was held only to about 3 fC a step. The internal stack nodes of kit cells hold a few femtocoulombs, so their charge was no longer watched at all.

Those nodes then drifted past the rails within microseconds. At tt the node between the series NMOS of the DAC select NAND (`xmod.xdab.net1`) reached 1.57 V by 6 us, and by 15.4 us the node between the series PMOS of the latch-gate NOR (`xmod.xlgate.net1`, switched by ph1) had reached -1.22 V. A single `sg13g2_nand2_1` with its B input falling in 100 ps shows the same: its stack node settles at 0.89 V with the default chgtol and reaches 2.02 V with chgtol 1e-13, while chgtol 1e-15 or 1e-16 keeps it at 0.89 V.

The configuration now leaves chgtol at its default. The stack nodes then stay within -0.26 V and 0.98 V (DAC select) and 0.15 V and 1.22 V (latch gate), at 11% more time than with 1e-13.

## The stops that remain

Every remaining stop falls exactly on the start of a rising ph1 and ph1e source ramp, which is a breakpoint of both sources (198 ns plus a whole number of 390.625 ns periods). A run that stops does so at the same instant every time. Every run below is from the schematic.

| Run | Stop | Rising ph1 edge |
|---|---|---|
| ff_cold +40 mV, kit buffers on the bench clocks | 12.307375 us | 31st |
| ff_hot -40 mV, kit buffers on the bench clocks | 39.651125 us | 101st |
| ff_cold +40 mV, bench clocks behind 400 Ohm | 31.838625 us | 81st |
| tt +40 mV, bench clocks behind 400 Ohm | 15.432375 us | 39th |
| ff_cold -40 mV, bench clocks behind 400 Ohm | 63.479250 us | 162nd |

We saved every node over the last half microsecond before the first two stops (a copy of the conversion deck under `signoff sim`, at the corner and input named). No node is beyond the rails at the last accepted point, or anywhere in that half microsecond by more than 0.17 V, and the last steps before each stop are ordinary, 1.7 to 2.2 ns. ngspice reports 1,212 iterations on the failed point in each of the five runs, or about 600, since its statistics count the transient twice after a stop. With at most ten iterations an attempt and the step cut by eight after each failure, falling from 10 ps to the 1e-19 s minimum takes about a hundred, so most attempts must have converged and then been sent back, by the truncation-error test or by an XSPICE model that asks for a shorter step, until the step fell below the minimum. In the first 10 ps of a ramp only the ph1 and ph1e nets begin to move, by about 0.1 V, so the stop lies in no node of the circuit.

Changing the clock edges or replacing the co-simulated sequencer moves the stop, each time:

| Change, ff_cold +40 mV unless named (`signoff sim` of a copy of the deck) | Result |
|---|---|
| bench clocks of the CI run | stopped at 12.31 us |
| ph1 and ph1e sources behind 400 Ohm, other bench clocks on kit buffers | passed 12.6 us |
| all bench clocks behind 400 Ohm | stopped at 31.84 us |
| sequencer as PWL sources at its RTL edges (d_cosim, adc_bridge and dac_bridge removed), bench clocks of the CI run | passed 12.6 us |
| the same with all bench clocks behind 400 Ohm | passed 32.2 us |
| tt +40 mV, bench clocks behind 400 Ohm, sequencer RTL without its repeated assignments (each release written once) | stopped at 15.43 us, as before |

Only the sequencer sees ph1 through an XSPICE bridge, and d_cosim, which cannot undo a step of Icarus, truncates the analog step whenever its output lags. We therefore suspect the event handling around the co-simulated sequencer at a ph1 breakpoint, but we have not shown it: the stops are rare (one rising ph1 edge in several hundred), and any change to the deck moves the whole run, so a run that passes proves little. The sequencer's own activity at those edges is not the trigger, because an RTL that writes each release once, which changes no output, stops at the same instant. The PWL sequencer is not the product and is not used.

## Charge tolerance in the conversion deck

With the regulated-cascode amplifier and the short-ended DC path in place, the conversion at tt and +40 mV, run as `make conversion` runs it, stopped at 8.40112 us, again at the start of a rising ph1 ramp (the 21st), with 5,134 accepted points. We ran three copies of the deck to 12 us at tt and +40 mV (`signoff sim` of a scratch configuration, schematic):

| Copy | Result | Accepted points |
|---|---|---|
| the deck as it was | stopped at 8.40112 us, as before | 5,134 |
| adc_bridge delays of 1 ns instead of 100 ps at the sequencer's inputs | stopped at 8.40112 us, 'cause unrecorded' | |
| chgtol 1e-15 | passed 12 us | 9,987 |

The bridge delay moves the sequencer's input events well away from the ramp and changes nothing, which speaks against the event handling as the trigger. The stop message without a node ('cause unrecorded') points to the truncation-error test rather than Newton, and a tighter charge tolerance carried the run through, as it had carried ff_hot -40 mV before. The conversion deck now sets chgtol 1e-15 for itself, at about 1.35 times the points (832 a microsecond against 611 to the stop), and the rest of the configuration keeps the default. This avoids the stop without explaining it, so it stays on signoff/pending (conversion_timestep) until the cause is found.

In the next clean-clone CI run with chgtol 1e-15, eight of the ten conversions completed, ff_cold and ff_hot among them, but ss_cold -40 mV stopped at 7.03518 us (about 4 ns after a rising chop edge) and ss_hot +40 mV at 6.63741 us (about 1.4 ns after ph1 falls and the comparator fires). These are new places, away from the ph1 ramps, so the tighter tolerance moves the stops rather than removing them.

## On the extracted core

With the drawn core simulated from its extracted netlist, both conversions at tt run to the end with the deck's charge tolerance of 1e-15 (0.195% error, 58,724 and 59,143 accepted time points, 55 and 57 minutes each with seven other runs on the machine). A copy of the deck with the default charge tolerance stopped with 'timestep too small' at tt in both polarities, at 16.40 us (+40 mV) and 35.35 us (-40 mV), naming refp (`signoff sim` of a scratch configuration, extracted core). The tighter tolerance therefore stays, and the cause is still not found.

## Status

The deck keeps the kit buffers on its clocks. With them, the last CI run completed eight of the ten conversions and both at tt, which the main command runs. The sources behind 400 Ohm save 11% of the time and carried ff_hot -40 mV and ss_cold +40 mV to the end, but three of the five conversions run with them stopped, tt +40 mV among them, so they are not used until the stop is understood. The timed runs in the simulation profile list every result. chgtol 1e-15 had carried ff_hot -40 mV to the end at 1.3 to 1.46 times the time, and method=trap completed it too. The conversion deck now keeps chgtol 1e-15 (above); trap is not used.

The tt +40 mV run with the bench clocks behind 400 Ohm reaches its stop in 5.3 minutes and stops there every time, so it is the bench for the next step: log the d_cosim and bridge events and every rejected step over the last nanoseconds before 15.43 us, and find which step is sent back and why.

# Simulation profile of the whole-macro conversion

The conversion deck (benches/conversion.sp) holds 516 PSP devices, of which 26 are the bench's clock buffers and 12 its enable and load buffers, and 164 poly resistors. Device evaluation takes over 80% of the run time, at about 20 us a device and Newton iteration, so the cost of a run is set by its time points, its iterations a point and the points that are rejected.

## Where the time points go

Each column counts accepted time points in each window of the 781.25 ns chop period, averaged over the periods from 31.25 to 62.5 us, where the CCA chops and the modulator converts. Kit buffers is the deck in use, from the last clean-clone CI run (`bash .ci/run`). Sources is `signoff sim signoff/nanchop.toml conversion --corner ss_cold --at vin_mv=40` with every bench clock and enable driven from its pulse source through 400 Ohm instead of a kit buffer. Both runs are at ss_cold and +40 mV, from the schematic.

| Window (ns from the rising chop edge) | What switches | Kit buffers | Sources |
|---|---|---|---|
| 0 to 30 | chop rises, ph2 and ph2d rise, DAC applied | 89.0 | 85.5 |
| 30 to 155 | nothing | 12.7 | 12.6 |
| 155 to 175 | dcp in even periods | 26.2 | 26.3 |
| 185 to 215 | ph2 and ph2d fall, ph1 and ph1e rise | 51.0 | 49.3 |
| 215 to 375 | nothing | 16.3 | 16.0 |
| 375 to 415 | ph1e and ph1 fall, comparator, chop falls, ph2 and ph2d rise | 136.8 | 134.4 |
| 415 to 545 | nothing | 13.6 | 13.5 |
| 545 to 565 | dcp in odd periods | 28.1 | 27.2 |
| 575 to 605 | ph2 falls, ph1 rises | 52.9 | 50.6 |
| 605 to 765 | nothing | 16.4 | 16.4 |
| 765 to 781 | ph1e and ph1 fall, comparator | 46.4 | 45.4 |
| Points a microsecond | | 629 | 613 |

The stretches with nothing switching take 59 points a period, held by the 10 ns TMAX. The rest, about 90% of the points, sits within 30 ns of a clock edge.

## What holds the step small after an edge

Before enable rises the macro is in power-down and run holds every gated clock low, so only the bench clocks and the first input of each gating cell switch. With the clocks from sources, that stretch still takes 400 points a microsecond at tt (312 a chop period), against 613 while converting. Each isolated edge costs the same 14 points, and the steps follow ngspice's breakpoint rules rather than any node:

- The start of each source ramp is a breakpoint. The first step after it is a tenth of the distance to the next breakpoint, the end of the 100 ps ramp, so the ramp is crossed in steps of 10, 20, 40 and 30 ps.
- The end of the ramp is a breakpoint too. The step restarts at 8 ps and may at most double on each point, so ten more points pass before it reaches TMAX again.
- The chop period has 16 distinct edge instants: in each half chop, ph2 rising, ph2d rising, ph2 and ph2d falling, ph1 and ph1e rising, ph1e falling and ph1 falling, and once a period the two edges of dcp. At 14 points each this gives 224 points a period, or 287 a microsecond, before any cell inside the macro switches.

While converting, the circuit adds its own steps to the edges that it passes through kit cells. The worst is the falling chop edge at 390.6 ns, where the steps (ff_cold, +40 mV) stay between 7 and 15 ps for 0.3 ns while the CCA's chop-phase logic, the modulator's chop buffer and the 20 um chopper switches of INT1 switch one after the other. Of all attempted points, 14% are rejected (7,165 of 50,480 in the ss_cold run).

The table below compares the levers on a 3 us run at tt (`signoff sim` of a copy of the conversion deck stopped at 3 us), counting points from 0.1 to 0.49 us (power-down) and from 1 to 3 us (bias up, CCA and integrators in reset, every clock running).

| Bench clocks | Points a microsecond, power-down | Points a microsecond, reset | Points, total | Analysis time |
|---|---|---|---|---|
| kit buffers (sg13g2_buf_4, or2_2 for dcp, buf_1 for enable) | 451 | 615 | 1,720 | 73.1 s |
| pulse sources behind 400 Ohm | 400 | 598 | 1,634 | 65.0 s |
| the same with 200 ps edges | 377 | 559 | 1,540 | 64.4 s |
| the same with 100 ps edges and TMAX 20 ns | 359 | 563 | 1,526 | 64.8 s |

Removing the 30 bench devices saved 11% of the time, about half of it from the devices themselves and half from 5% fewer points. Slower edges and a longer TMAX saved points, but the larger steps needed more iterations and the time stayed the same, so neither was kept. The sources were not kept either: with them the tt +40 mV conversion stops with 'timestep too small' at 15.43 us, where the deck in use runs to the end (see Whole-macro conversion stopped with 'timestep too small', Third cause).

## Timed runs

Each run is one conversion under `signoff sim signoff/nanchop.toml conversion --corner CORNER --at vin_mv=MV`, from the schematic, with at most two conversions running on the eight cores. The first row is the deck in use, with kit buffers on the bench clocks; the others drive the bench clocks from sources behind 400 Ohm. The CI column is the same corner in the last clean-clone CI run, with the kit buffers in the bench and eight runs sharing the machine.

| Corner, input | Completed | Decoded | Error | Time points | Points a microsecond | Wall minutes | CI run, minutes |
|---|---|---|---|---|---|---|---|
| ss_cold, +40 mV, kit buffers | yes | 39.844 mV | 0.391% | 44,450 | 626 | 27.6 | 34.7 (39.844 mV, 0.391%) |
| ss_cold, +40 mV | yes | 39.883 mV | 0.293% | 43,315 | 610 | 24.7 | 34.7 (39.844 mV, 0.391%) |
| ff_hot, -40 mV | yes | -38.828 mV | 2.930% | 43,835 | 617 | 24.3 | stopped at 39.65 us after 16.7 |
| ff_cold, +40 mV | stopped at 31.84 us | | | 20,278 | 637 | 13.8 | stopped at 12.31 us after 5.4 |
| tt, +40 mV | stopped at 15.43 us | | | 9,190 | 596 | 5.3 | 37.8 (39.844 mV, 0.391%) |
| ff_cold, -40 mV | stopped at 63.48 us | | | 40,919 | 645 | 25.9 | 31.0 (-39.961 mV, 0.098%) |

With the comparator held while the loop is, exact bench clock times and the default charge tolerance (Whole-macro conversion stopped with 'timestep too small', Status), the conversion at tt took 47,348 accepted points at +40 mV and 47,466 at -40 mV, about 667 a microsecond against 832 under chgtol 1e-15, in 32.8 and 27.6 minutes of analysis with eight to ten runs on the eight cores.

## Conclusion

One conversion at ss_cold takes 27.6 minutes with the deck in use and 24.7 minutes with the bench clocks from sources, on a machine shared with at most one other conversion. The 18 minutes aimed at is not reached. The sources save 11% but moved a 'timestep too small' stop onto tt, and a longer TMAX or slower edges change nothing. Those stops came from breakpoints that ngspice lost at the start of a clock period, which the conversion deck now avoids with exact clock times, so the sources behind 400 Ohm have not been tried again since. About 287 of the 613 points a microsecond are ngspice's restart after each of the 16 edge instants of the chop period, which the timing within one chop period fixes. The points that remain come from the edges passed through kit cells inside the macro, most of all the chop fall through the CCA's chop-phase logic and the INT1 choppers, and from the 14% of points that are rejected.

The remaining levers lie inside the macro and in the record length:

- Fewer cell stages between each clock pin and its switches, so that the switching of one edge takes fewer sequential steps. The CCA's chop-phase logic passes each chop edge through several inverters and a gate before it reaches a switch.
- A shorter record. The sinc2 of 2 x 64 from valid sets the 70 us, of which the first 19.5 us, before valid, take 28%.

# Conversion accuracy at ff_hot

The conversion row decodes the first 127 bits after valid with a sinc2 of 2 x 64 and compares the result with the input. Its limit is 1%, and we aim for 0.5% at every corner. At ff_hot the conversion has lost more than at the other corners (0.49% at -40 mV on the schematic core, 0.68 to 0.78% on the merged extracted core in earlier runs), while the CCA's gain drift there is only -0.014 to -0.033%. The modulator's part of that loss came from the DAC opening ahead of INT1's ph2 switches and is mended (doc/failure-mod-dac-release.md).

## Three decodes of one run

benches/conversion_diag.py reads the record of a conversion run (`python3 benches/conversion_diag.py RUN_FOLDER --vdd 1.26`) and prints the row's sinc2 figure with two diagnostic figures beside it. Neither replaces the row's.

| Figure | What it is |
|---|---|
| `decoded_mv` | sinc2 of the bits, times 0.8 V and divided by the CCA gain of 10 (the row's figure) |
| `cca_sampled_mv` | the differential CCA output just before each ph2 pulse (where INT1's sample is held), in the same sinc2 weights, divided by 10 |
| `state_decoded_mv` | the input that the bits and INT2's output imply, in the same sinc2 weights (printed only when the deck saves `xdut.xmod.x2p` and `x2n`) |

For an ideal loop (x1 += c1 (u - 0.8 b), x2 += c2 x1, with c1 = 0.2 and c2 = 0.4 as drawn) the sinc2 of u - 0.8 b over the window equals the second difference of x2 at the window's start, middle and end divided by c1 c2 64². The state decode adds that term to the bits' sinc2, so it is free of the decoder's quantization. The gaps between the figures then read as follows:

- `cca_sampled_mv` against the input is the CCA's own loss, with the real INT1 load and the bit-driven DAC.
- `decoded_mv` against `state_decoded_mv` is the decoder's quantization.
- `state_decoded_mv` against `cca_sampled_mv` is what the modulator loses against an ideal second-order loop with the drawn coefficients.

The conversion deck saves no integrator output, so the runs below that needed the states used a copy of the deck whose only change is that it also saves INT1's and INT2's outputs, INT1's sampling plates and virtual grounds, and the reference nodes. The circuit, clocks and options are those of the conversion deck.

## Runs

Every run is the whole macro with the merged extracted CCA core, at the default charge tolerance, on a machine shared with other runs (minutes are wall time of one ngspice process).

| Corner | Input | error_pct | decoded | CCA sampled | State decode | idd_ua | Minutes |
|---|---|---|---|---|---|---|---|
| ff_hot | -40 mV | 0.5859 | -39.7656 | -39.9140 (-0.215%) | not saved | 1360.67 | 30 |
| ff_hot | +40 mV | 0.4883 | 39.8047 | 39.9151 (-0.212%) | not saved | 1360.37 | 29 |
| ff_hot | +50 mV | 0.4687 | 49.7656 | 49.8927 (-0.215%) | 49.7419 (-0.516%) | 1358.43 | 33 |
| ff_hot | -50 mV | 0.4687 | -49.7656 | -49.8908 (-0.218%) | -49.7542 (-0.492%) | 1358.78 | 33 |

The ±40 mV runs saved the states to a second file, which failed on a node name, so only the CCA output was read from them (the diagnostic decode was run on their record by hand).

At ff_hot the CCA delivers 0.21 to 0.22% less than the input at both polarities, which includes the absolute gain of the extracted core (9.9824 at tt, -0.18%). The ±50 mV runs show that the rest is not the decoder's: the state decode lies within 0.024 mV (0.05%) of the sinc2 figure, and 0.27 to 0.30% below what the CCA delivered, with the same sign at both polarities, so it is a gain loss in the modulator and not an offset.

A fit of INT1's 128 steps (dx1 = c1 (u - 0.8 b) - leak x1 + offset) gives the same figures at both polarities: c1 = 0.181, a leak of 14.8% of x1 per sample, and an integrated input 0.25 to 0.26% below the sampled CCA output (49.775 against 49.898 mV, -49.759 against -49.887 mV). INT2's fit gives c2 = 0.284 against 0.4 drawn, with a leak of 0.8%. With these gains the state decode's quantization term is 1.56 times the one printed, which still leaves the decoder under 0.04 mV. An ideal loop replayed with the recorded CCA samples from the recorded start state decodes 49.961 and -49.883 mV, and the same loop with the fitted INT1 and INT2 decodes ±49.844 mV and agrees with 91% of the circuit's bits.

## What the block runs found

These runs use a short INT1 bench at ff_hot and tt (doc/failure-mod-int1-chop-leak.md): INT1 and INT2 with the modulator's gating and DAC cells, a 0.4 V CCA stand-in through 5 kOhm, the reference through 20 Ohm, forced bits. Each took under a minute.

| Change | Corner | Signal-to-DAC ratio / 0.5 | Leak per sample | Result |
|---|---|---|---|---|
| none | tt | 1.00002 | 12.5% | |
| none | ff_hot, +0.4 V and -0.4 V | 0.99976 | 14.6% | no offset, no gain error in INT1 alone |
| bias from the bias cell instead of ideal 10 uA currents | ff_hot | 0.99992 | 14.8% | the leak of the whole macro's fit, still no gain error |
| bias cell, and x1 and the stand-in loaded by the summing network's C1 and C0 with their ph2 switches | ff_hot | 0.99956 | 14.4% | the summing network takes 0.04% at most |
| DAC released one delay cell and an OR gate after ph2 falls | ff_hot | 0.99986 | 14.6% | no change, as this bench had no loss to remove |
| 60 fF from each OTA1 input to its own-sign output | ff_hot | 0.99974 | 10.2% | leak is OTA1's swapped gate-drain capacitance |
| 120 fF, as above | ff_hot | 0.99964 | 5.5% | |

That bench copies only the modulator's gating cells, so its ph2 nets drive the integrators' switches alone. It therefore missed the loss, which needs the modulator's own phase loads (below). The large leak of INT1 is a design weakness of its own (doc/failure-mod-int1-chop-leak.md).

## Where the loss went

We fitted each cycle's step of Ci1's differential voltage (read 3 ns before ph1 falls) to the sample on Cs1's bottom plates just before ph1e falls, the bit that the DAC applies, INT1's output, and that output times the chop phase, with no constant. The sample weight over the bit weight, times 0.8 V, is 1 for an exact integrator, so 1 minus it is the modulator's gain loss between the CCA output and INT1's charge. The chop term matters: the leak differs by about 0.002 between chop phases, and without that term a closed loop, whose bits follow INT1's output, reads 0.1 to 0.2% lower than a loop with forced bits.

First the sampling instant. In the ±50 mV records at ff_hot, Cs1's plates at the ph1e fall hold the CCA output that conversion_diag.py reads at ph2 rise minus 9 ns within 0.0003% (49.8937 against 49.8938 mV input-referred), because ph2 rises 6.6 ns after ph1 falls and the plates follow the CCA through the ph1 switch until ph1e opens. The `cca_sampled_mv` figure therefore hides none of the loss. The bottom-plate switches leave a signal-dependent charge on Cs1's top plates as ph1e opens, worth 0.04% of the sample with the real CCA and 0.025% with the stand-in. From then on Cs1's top plates float until ph2, and the fit put 0.26% of loss after that instant:

| Run | Change | Corner | Ratio | Minutes |
|---|---|---|---|---|
| whole macro, +50 mV record | none | ff_hot | 0.99745 | (33, above) |
| whole macro, -50 mV record | none | ff_hot | 0.99742 | (33, above) |
| benches/modulator_cca.sp, +40 mV | none | ff_hot | 0.99735 | 8.3 |
| benches/modulator_cca.sp, -40 mV | none | ff_hot | 0.99730 | 8.3 |
| benches/modulator_cca.sp, +40 mV | C0 fed from an ideal 10·Vin source, so the CCA's chop-edge kick never reaches the sum | ff_hot | 0.99737 | 6.8 |
| benches/modulator_cca.sp, +40 mV | comparator inputs through ideal buffers, so no kickback | ff_hot | 0.99728 | 7.1 |
| benches/modulator_cca.sp, +40 mV | bits forced (three high, one low) | ff_hot | 0.99710 | 7.3 |
| benches/modulator_cca.sp, +40 mV | CCA replaced by the 5 kOhm stand-in | ff_hot | 0.99729 | 2.7 |
| earlier INT1 block bench | none | ff_hot | 0.99983 | 0.7 |
| earlier INT1 block bench | gating, INT1 and INT2 replaced by the modulator netlist | ff_hot | 0.99702 | 0.7 |
| as above | summing capacitors removed | ff_hot | 0.99691 | 0.7 |
| as above | summing switches on ph1 instead of not-ph2 | ff_hot | 0.99886 | 0.7 |
| as above | DAC released one dlygate4sd1 and an or2 after ph2d | ff_hot | 1.00023 | 0.7 |
| as above | none | tt | 0.99912 | 0.7 |

benches/modulator_cca.sp is the macro without its sequencer: bias, extracted CCA core and modulator, with cca_reset and int_reset opened by timed sources 5.3 us earlier than the sequencer opens them, and the fit over the 22 cycles from 7.5 us. The loss stayed when the CCA's kick, the comparator's kickback, the loop's own bits and the CCA itself were taken out in turn, and it appeared as soon as the modulator netlist replaced the bench's copy of its gating. It fell when the summing switches left the ph2 nets, and it went when the DAC was released later. The cause is the order in which the DAC and INT1's ph2 switches open, which the modulator's loaded ph2 nets reversed (doc/failure-mod-dac-release.md). Each variant is a copy of the deck or of spice/modulator.spice under build/, run through a scratch configuration.

The CCA itself is not changed here. At ff_hot it delivers 0.21% less than the input, with the ph1e injection's 0.04% on top, and the remaining conversion error after the mend is that and the decoder's quantization.

## After the mend

The DAC select now holds the DAC until ph2gb has risen (spice/modulator.spice). benches/int1_charge.sp is the short check of it: the modulator netlist closed around its comparator, with the 5 kOhm stand-in. On the extracted CCA core (benches/modulator_cca.sp) the sample and the DAC now weigh the same within 0.03%.

| Bench | Corner | Before | After | Minutes a run |
|---|---|---|---|---|
| benches/int1_charge.sp | ff_hot | 0.99148 | 0.99599 | 1.2 to 1.3 |
| benches/int1_charge.sp | tt | 0.99912 | 1.00030 | 1.2 to 1.5 |
| benches/modulator_cca.sp, +40 mV | ff_hot | 0.99735 | 1.00030 | 8.3 and 7.2 |

"Before" ran a copy of the deck that includes the previous spice/modulator.spice. At ff_hot the closed loop of int1_charge takes INT1's output to 0.31 V in one excursion of its 9 us record, beyond the -0.21 to +0.19 V of the whole macro, where OTA1's gain and so its leak no longer follow the linear fit. Its ratio there is therefore lower than the forced-bit runs', and only the step between before and after (+0.45%) is a figure of the mend. At tt the unmended run stayed within -0.23 to +0.17 V (the mended tt record was not kept).

Conversions on the mended circuit, with the conversion deck unchanged and the merged extracted core at the default charge tolerance, two at a time on the shared machine:

| Corner | Input | error_pct | decoded | CCA sampled | idd_ua | Minutes | Before (CI run) |
|---|---|---|---|---|---|---|---|
| ff_hot | -40 mV | 0.0977 | -39.9609 | -39.9140 | 1360.76 | 35.8 | 0.5859 |
| tt | +40 mV | 0.1953 | 39.9219 | 39.9257 | 890.67 | 34.9 | 0.2930 |
| ff_hot | +40 mV | 0.1953 | 39.9219 | 39.9151 | 1360.47 | 33.2 | 0.4883 |

The decoded figure now lies within one decoder step (0.039 mV at ±40 mV) of what the CCA delivers, at ff_hot as at tt. The CCA's own 0.21% at ff_hot and the decoder's step are what remain.

## Full scale

`make conversion-full-scale` runs ±50 mV at ss_hot and ff_hot. The ff_hot pair ran from the copy of the deck that saves the states (same circuit), and both met the 1% row and, narrowly, the 0.5% aim (0.4687%). The CCA output extremes over the conversion were:

| Corner | Input | error_pct | cca_outp min / max (V) | cca_outn min / max (V) | OTA1 input common mode (V) |
|---|---|---|---|---|---|
| ff_hot | +50 mV | 0.4687 | 0.1740 / 0.7262 | 0.1187 / 0.6431 | 0.5064 to 0.5815 |
| ff_hot | -50 mV | 0.4687 | 0.1180 / 0.6421 | 0.1792 / 0.7241 | 0.5079 to 0.5830 |
| ss_hot | ±50 mV | not run | | | |

The low side reaches 0.118 to 0.119 V, below the 0.15 V full-scale output of the gain budget, because of the kick at each chop edge.

## Not run

- On the mended circuit, no conversion at ss_cold, ss_hot or ff_cold, nor tt at -40 mV, nor ±50 mV.
- The conversions at ss_hot (±50 mV) from `make conversion-full-scale` were not run.
- int1_loop and int2_loop were not rerun, because the mend leaves the integrators and their ph2 switches as they were.
- The leak's fix (neutralizing capacitors in OTA1's chopped loop) was tried in the INT1 bench at ff_hot only. INT1's loop margins and the whole conversion with it were not run, and it is not adopted.
- The signal-dependent charge of the ph1e switches (0.04% at ff_hot) is not mended.

## Clean-clone CI run of 011b487

With the DAC release and the latch capacitors, the five conversions of that run that completed gave ff_hot 0.0000% (-40 mV) and 0.0977% (+40 mV), ff_cold -40 mV 0.0977% and ss_cold 0.293% at both inputs. tt ±40 mV, ff_cold +40 mV and ss_hot ±40 mV have no figure from it, because they stopped or found no operating point (doc/failure-conversion-timestep.md). ss_cold reads the same 0.293% as before the DAC release, as the block runs predicted for that corner.

## Self-holding DAC release, 27 fF latch and neutralized OTA1

With the DAC enable held by its own a21o (doc/failure-mod-dac-release.md), 27 fF on the latch nodes and OTA1's chop leak neutralized (doc/failure-mod-int1-chop-leak.md), the ten conversions by `signoff sim` gave 0.0977 to 0.3906%, every one within the 0.5% aimed at (worst tt +40 mV, four decoder steps). The table is in doc/failure-conversion-timestep.md. ±50 mV was not run on this circuit.

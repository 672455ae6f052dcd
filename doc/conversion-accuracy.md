# Conversion accuracy at ff_hot

The conversion row decodes the first 127 bits after valid with a sinc2 of 2 x 64 and compares the result with the input. Its limit is 1%, and we aim for 0.5% at every corner. At ff_hot the conversion has lost more than at the other corners (0.49% at -40 mV on the schematic core, 0.68 to 0.78% on the merged extracted core in earlier runs), while the CCA's gain drift there is only -0.014 to -0.033%.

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
| DAC released one delay cell and an OR gate after ph2 falls | ff_hot | 0.99986 | 14.6% | no change, so the DAC switches' charge at the ph2 edge is not the loss |
| 60 fF from each OTA1 input to its own-sign output | ff_hot | 0.99974 | 10.2% | leak is OTA1's swapped gate-drain capacitance |
| 120 fF, as above | ff_hot | 0.99964 | 5.5% | |

INT1 alone transfers the CCA sample and the DAC charge in the right ratio, so the 0.25% that the whole macro loses between the CCA output and INT1's integrated input comes from something the bench leaves out: the CCA as the source during ph1 and around its chop edges, or the comparator around the loop. The summing network's plates, which reconnect to x1 and the CCA output as ph2 falls, took 0.04% in the bench. The large leak of INT1 is a design weakness of its own (doc/failure-mod-int1-chop-leak.md), but a behavioural loop with that leak shows sinc2 errors of the same size as an ideal one (within ±0.24% for inputs from 38 to 42 mV), so it does not by itself explain a loss that has one sign at both polarities.

## Full scale

`make conversion-full-scale` runs ±50 mV at ss_hot and ff_hot. The ff_hot pair ran from the copy of the deck that saves the states (same circuit), and both met the 1% row and, narrowly, the 0.5% aim (0.4687%). The CCA output extremes over the conversion were:

| Corner | Input | error_pct | cca_outp min / max (V) | cca_outn min / max (V) | OTA1 input common mode (V) |
|---|---|---|---|---|---|
| ff_hot | +50 mV | 0.4687 | 0.1740 / 0.7262 | 0.1187 / 0.6431 | 0.5064 to 0.5815 |
| ff_hot | -50 mV | 0.4687 | 0.1180 / 0.6421 | 0.1792 / 0.7241 | 0.5079 to 0.5830 |
| ss_hot | ±50 mV | not run | | | |

The low side reaches 0.118 to 0.119 V, below the 0.15 V full-scale output of the gain budget, because of the kick at each chop edge.

## Not run

- No change to the circuit was adopted, so no conversion was repeated on a changed circuit.
- The conversions at ss_hot (±50 mV) from `make conversion-full-scale` were not run, nor any conversion at tt, ss_cold, ff_cold or ss_hot.
- The cause of the 0.25% between the CCA output and INT1's integrated input in the whole macro is not found.
- The leak's fix (neutralizing capacitors in OTA1's chopped loop) was tried in the INT1 bench at ff_hot only. INT1's loop margins and the whole conversion with it were not run.

# DAC released before the first integrator's ph2 switches

## What failed

The conversion lost 0.27 to 0.30% of gain in the modulator at ff_hot, with the same sign at both polarities. A charge fit of the first integrator (below) put the loss between the sampled CCA output and the charge that INT1 integrates: the sample weighed 0.26% less than the DAC, relative to the 0.8 V reference, in the whole macro at ±50 mV and in every short bench built around the modulator netlist.

## Cause

ph2 and ph2d fall at the same instant, so nothing fixed the order in which INT1's ph2 switches (Xs3p, Xs3n) and the DAC switches open. In the modulator, ph2g and ph2gb drive the ph2 switches of both integrators and all the summing network's switches, so they are the slowest of the phase nets. In a block run at ff_hot, measured at mid-rail after the bench's ph2 edge, the DAC switches started to open first:

| Net | Edge | Delay (ps) |
|---|---|---|
| ph2dg | fall | 64 |
| dab (PMOS DAC switch) | rise | 104 |
| ph2g | fall | 117 |
| da (NMOS DAC switch) | fall | 131 |
| ph2gb | rise | 221 |

While Cs1's top plate is still on the virtual ground, the charge that a DAC switch's channel leaves on the bottom plate goes into Ci1. Its sign follows the bit, because the bit picks the PMOS switch to refp on one plate and the NMOS switch to refn on the other, and both make the DAC step larger. INT1 therefore saw a DAC about 0.3% larger than 0.8 V, and the loop returned a conversion 0.3% small. The fast corner has the most channel charge (low thresholds at 1.26 V), so it lost most: 0.30% at ff_hot, 0.09% at tt and ff_cold, 0.04% at ss_hot and nothing at ss_cold in the same block run.

The earlier INT1 block bench did not show it, because it copied only the modulator's gating cells, so its ph2g and ph2gb carried the integrators' switches alone and opened them first.

## Fix

The DAC select takes its enable from an a21o that holds itself:

    dacen = ph2dg or (dacen and ph2on)

ph2on is ph2gb inverted, so it stays high until the ph2 switches' PMOS gates have risen. ph2dg sets dacen, and dacen keeps itself high through the and-term until ph2on falls. The DAC still starts on ph2d and now ends a gate delay after ph2gb rises, long before ph1 rises 8 ns later.

The first form of the fix, `ph2dg or (ph2dl and ph2on)` with ph2dl from a dlygate4sd1, gave the figures of the third row below, but with it the whole macro found no operating point at ss_hot (doc/failure-conversion-timestep.md). The self-holding form has no delay gate, and dacen is 0 at the operating point because ph2on is low while run is.

| Block bench (int1_charge's circuit, bits forced in a copy of the modulator) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| before | 0.99912 | 1.00012 | 0.99956 | 0.99910 | 0.99702 |
| DAC released one dlygate4sd1 and an or2 after ph2d | not run | not run | not run | not run | 1.00023 |
| a21o with a dlygate4sd1 (first form) | 1.00020 | 1.00020 | 0.99994 | 1.00046 | 1.00023 |
| self-holding a21o (adopted) | 1.0003 | 1.0003 | 1.0003 | 1.0005 | 1.0005 |

The figure is the sample-to-DAC ratio over 0.8 V (1 for an exact integrator), from the schematic. With the extracted CCA core driving INT1 in the closed loop (benches/modulator_cca.sp, +40 mV, ff_hot) it went from 0.99735 to 1.00030 with the first form, and the conversion at ff_hot -40 mV from 0.586% to 0.0977% (doc/conversion-accuracy.md).

## Bench

benches/int1_charge.sp runs the modulator netlist closed around its comparator, with a 0.4 V differential CCA stand-in through 5 kOhm, ideal bias currents and the reference through 20 Ohm, for 9 us. benches/int1_charge_post.py fits every cycle's step of Ci1's differential voltage to the sample on Cs1's bottom plates just before ph1e falls, the bit, INT1's output and that output times the chop phase, with no constant (meas/convert.py, `charge_ratio`). It prints `int1_charge_ratio` and `int1_leak`. The leak differs by about 0.002 between chop phases, and a fit without that term reads 0.1 to 0.2% low in a closed loop, where the bits follow INT1's output.

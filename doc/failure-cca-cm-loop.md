# CCA common-mode margin on the whole loop

## Design

Through the DC path the output common mode is also the input common mode, so the amplifier has two common-mode loops: the CMFB (negative) and the loop from the outputs through the DC path, the pair and its tail back to the outputs (positive). Both pass through the amplifier's output node. cca_amp now has separate pins for the output stage drains with their Miller capacitors (dp, dn) and for the driven outputs (outp, outn) that feed the CMFB sense, Cfb, the DC path and the load. cca_core joins them, and cca_loop breaks the whole common-mode loop there with a common-mode Middlebrook probe (series sources on both sides, equal currents injected into the drains).

The same testbench breaks the CMFB alone at its gate and derives a third return ratio, the output-node break with the CMFB gate held, by superposing the gate run so that the gate carries no signal. The three must satisfy 1 + T = (1 + Tgate)(1 + Theld), and the bench prints the largest miss over the sweep (cm_factor_error_pct).

## What happened

The inner break, on the first cut at ff_hot, gave 43.14 degrees at 12.9 MHz against the 45 degree row (`signoff sim signoff/nanchop.toml cca_loop --corner ff_hot`, schematic, before the change below). tt gave 47.41 degrees.

## Cause

The CMFB transconductance put the whole loop's crossover near 13 MHz at ff_hot, where the CMFB mirror pole and the output pole take most of the phase. The sense capacitors (CS1, CS2) were tried both ways at ff_hot: 216 fF gave 42.4 degrees (the lead raises the crossover) and 50 fF gave 37.6 degrees (the lag of the sense network comes back), so the 100 fF of the first cut is the best of the three.

## Fix

The CMFB degeneration (RCD) is now 30k instead of 20k. The whole loop crosses over at 8.7 to 11.5 MHz with 49.7 degrees or more at every corner:

| Corner | cm_margin_deg | cm_unity_mhz | T at 10 Hz | Tgate at 10 Hz | Theld at 10 Hz | cm_factor_error_pct |
|---|---|---|---|---|---|---|
| tt | 53.80 | 9.75 | 737 | -14.1 | -57.6 | 0.16 |
| ss_cold | 58.08 | 8.68 | 1280 | -12.6 | -112 | 0.14 |
| ss_hot | 51.29 | 9.50 | 477 | -6.5 | -87.9 | 0.19 |
| ff_cold | 52.27 | 11.55 | 1180 | -19.8 | -63.7 | 0.20 |
| ff_hot | 49.67 | 10.65 | 81 | -16.6 | -6.3 | 0.16 |

Figures from the schematic, `signoff sim signoff/nanchop.toml cca_loop --corner C`, DC path closed, reset open. With the reset closed the margins are within 0.2 degrees of these.

The whole loop's gain is large and positive at 10 Hz at every corner, so the CMFB overpowers the positive loop through the DC path there. Held at its gate, the loop left through the DC path is strongly positive (Theld from -6 to -112), which is why the gate break alone is negative at low frequency and has no margin.

The price is common-mode accuracy. The output common mode rose from 0.436 V to 0.449 V at tt and from 0.473 V to 0.492 V at ff_hot. It is 0.406 V at ss_cold, the corner that sets the input headroom (0.42 V ceiling). The note on the open-loop gain covers the ratio errors behind this offset.

## One operating point

cca_rails starts one copy of the loaded core with its outputs and virtual grounds at vdd (pair cut off) and one at vss, wakes the amplifier 20 ns in and runs 200 us with the DC path closed. Both starts end at the same output common mode within 0.2 mV at every corner:

| Corner | Output CM (V) | Error against the bias cell's vcm, either start (mV) | Virtual grounds minus outputs (mV) |
|---|---|---|---|
| tt | 0.4486 | 49.3 | -1.7 |
| ss_cold | 0.4050 | 25.5 | -13.9 |
| ss_hot | 0.4715 | 92.2 | -3.4 |
| ff_cold | 0.4451 | 25.7 | 0.9 |
| ff_hot | 0.4926 | 73.5 | 3.2 |

Figures from the schematic, `signoff sim signoff/nanchop.toml cca_rails --corner C`. The errors are the CMFB's own offset against the vcm that the bias cell makes at that corner, not a failure to return. At ss_cold the virtual grounds are still 2.4 mV from their end value over the last 10 us, because the DC path settles them with a time constant near 50 us.

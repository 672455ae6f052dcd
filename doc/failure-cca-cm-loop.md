# CCA common-mode margin on the whole loop

## Design

Through the DC path the output common mode is also the input common mode, so the amplifier has two common-mode loops: the CMFB (negative) and the loop from the outputs through the DC path, the pair and its tail back to the outputs (positive). Both pass through the amplifier's output node. cca_amp now has separate pins for the output stage drains with their Miller capacitors (dp, dn) and for the driven outputs (outp, outn) that feed the CMFB sense, Cfb, the DC path and the load. cca_core joins them, and cca_loop breaks the whole common-mode loop there with a common-mode Middlebrook probe (series sources on both sides, equal currents injected into the drains).

The same testbench breaks the CMFB alone at its gate and derives a third return ratio, the output-node break with the CMFB gate held, by superposing the gate run so that the gate carries no signal. The three must satisfy 1 + T = (1 + Tgate)(1 + Theld), and the bench prints the largest miss over the sweep (cm_factor_error_pct).

## What happened

The inner break, on the first cut at ff_hot, gave 43.14 degrees at 12.9 MHz against the 45 degree row (`signoff sim signoff/nanchop.toml cca_loop --corner ff_hot`, schematic, before the change below). tt gave 47.41 degrees.

## Cause

The CMFB transconductance put the whole loop's crossover near 13 MHz at ff_hot, where the CMFB mirror pole and the output pole take most of the phase. The sense capacitors (CS1, CS2) were tried both ways at ff_hot: 216 fF gave 42.4 degrees (the lead raises the crossover) and 50 fF gave 37.6 degrees (the lag of the sense network comes back), so the 100 fF of the first cut is the best of the three.

## Fix

The CMFB degeneration (RCD) went from 20k to 30k in the first cut, which brought the whole loop to 49.7 degrees or more. The redesigned amplifier (see "CCA open-loop gain and headroom below the review's budget", section Fix) has a 7.8k nulling resistor in series with each Miller capacitor, which adds phase to the common-mode loop as well, so RCD is now 22k for more CMFB gain and a smaller common-mode offset. 15k gave 42.95 degrees at ff_hot and was dropped.

| Corner | cm_margin_deg | cm_unity_mhz | cm_margin_reset_deg | cm_factor_error_pct |
|---|---|---|---|---|
| tt | 55.62 | 16.09 | 55.83 | 0.25 |
| ss_cold | 60.42 | 14.68 | 60.59 | 0.22 |
| ss_hot | 57.23 | 14.43 | 57.46 | 0.22 |
| ff_cold | 52.86 | 18.52 | 53.08 | 0.30 |
| ff_hot | 48.62 | 17.98 | 48.92 | 0.27 |

The whole loop's gain at 10 Hz is now 9,280 (ff_hot) to 20,600 (ss_cold), so the CMFB overpowers the positive loop through the DC path there. Held at its gate, the loop left through the DC path is strongly positive (Theld from -429 to -1,300, larger than in the first cut with the higher amplifier gain), which is why the gate break alone (Tgate from -14 to -27) is negative at low frequency and has no margin.

Figures from the schematic, benches/cca_loop.sp with its post script through `signoff sim` at each corner, DC path closed. The configuration's own cca_loop entry does not list chopper_n among its cells, which the core now instantiates, so these runs use a scratch configuration that includes signoff/nanchop.toml and adds chopper_n to the same command.

## One operating point

The first rail bench started one copy of the loaded core with its outputs and virtual grounds at vdd (pair cut off) and one at vss, woke the amplifier 20 ns in and ran 200 us with the DC path closed. Both starts ended at the same output common mode within 0.2 mV at every corner. Its start from vdd was lost before the amplifier woke, so cca_rails now pulls a running amplifier to each rail instead (doc/failure-cca-rails-start.md). The first bench's figures:

| Corner | Output CM (V) | Error against the bias cell's vcm, high / low start (mV) | Virtual grounds minus outputs (mV) |
|---|---|---|---|
| tt | 0.4010 | 1.69 / 1.71 | -1.8 |
| ss_cold | 0.3881 | 8.62 / 8.76 | -14.2 |
| ss_hot | 0.3926 | 13.46 / 13.52 | -3.6 |
| ff_cold | 0.4090 | -10.38 / -10.37 | 0.0 |
| ff_hot | 0.4161 | -2.93 / -2.93 | 1.6 |

Figures from the schematic, `signoff sim signoff/nanchop.toml cca_rails --corner C`. The first cut sat 25 to 92 mV from vcm. What is left is the CMFB's own offset. The bias cell's vcm is a third of vdd and moves 40 mV between the ss and ff corners, while the output common mode follows it by only about half, so the fixed fold sinks are trimmed to split the error between the two supply extremes. The input common mode at ss_cold stays under the 0.42 V tail headroom. At ss_cold the virtual grounds are still about 2.5 mV from their end value over the last 10 us, because the DC path settles them with a time constant near 50 us.

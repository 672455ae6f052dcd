# Virtual grounds short of the output common mode at reset release

## What failed

With 0.2 MOhm of rhigh in series with each reset switch, the virtual grounds were expected to come within about 1 mV of the output common mode before the reset opens (5.1 pF, a time constant of 1.4 us at ss_cold, 8.2 us from bias_en). cca_settle, which starts in power-down with the virtual grounds pulled toward vss, reads at release:

| Corner | Virtual-ground minus output common mode | Settling |
|---|---|---|
| tt | -1.72 mV | 10.156 us |
| ss_cold | -17.62 mV | 10.156 us |
| ss_hot | -8.25 mV | 10.156 us |
| ff_cold | +6.86 mV | 10.136 us |
| ff_hot | +10.37 mV | 10.156 us |

Run: `signoff sim signoff/nanchop.toml cca_settle --corner CORNER` at each corner, schematic. These are printed figures (see "Reading of the release figure"). One run took 6.5 to 8.8 min of wall time and 6.4 to 7.4 min of one core.

## Cause

The virtual grounds approach the output with a time constant of about 1.9 us at tt and 2.4 us at ss_cold, read from the same records between 2 and 8 us, not the 0.9 to 1.4 us of the reset resistor and the input capacitors alone. During reset the DC path is closed throughout, so its six segments (about 3.3 pF of strip capacitance in all) charge from the output through 6 MOhm and draw current from the virtual ground while they do. Their slowest mode is near 8 us at tt and 12 us at ss_cold, longer than the reset.

Run 1 below, which holds the reset to 16.2 us, shows the gap falling with a time constant of about 3.9 us at ss_cold between 13 and 16 us, shorter than that estimate but still too long for the reset.

After release the gap moves toward the shift that the DC-path charge sets (see "Common-mode shift from DC-path charge"), -10 mV at 31 us at ss_cold.

## Reading of the release figure

cca_reset opens on a rising ph1 edge, and its crossing lags that edge by about 1.6 ns (bridge, co-simulation and kit buffer). The post script read the gap 1 ns before the crossing, which is already inside the kick that the load's sampling capacitors give the outputs when ph1 rises, so the printed figure was not the state the reset leaves. It now reads 3 ns before the crossing. On the merged extracted core at ss_cold (run 1 below, read from its record at the baseline's release instant of 8.403 us):

| Instant | Virtual-ground minus output common mode |
|---|---|
| 3 ns and 2 ns before the crossing | -17.4 mV |
| 1 ns before the crossing (printed) | -7.5 mV |

The same reading at ff_cold gives -3.5 mV against a printed +12.1 mV. The figures of the clean-clone CI run of bc1d545 (-7.44 and +12.13 mV) are reproduced to 0.06 mV, so the CI figures carry +10 mV (ss_cold) and +15.6 mV (ff_cold) of the ph1 kick. The reset resistor and 5.1 pF are far slower than the kick, so the charge left on Cfb follows the gap before the edge. The gap before the edge is meant below wherever it is not named as printed.

## What the gap costs

The gap is a common-mode offset of the amplifier's inputs, and after release only the leak moves it, over the 0.7 to 0.9 ms common-mode time constant. It is small against the other common-mode offsets that the core already runs with:

- The input's own common mode (half the shunt voltage) enters the virtual grounds through Cin when the input chopper leaves its reset. From a gap of 0 mV at release, run S below read +12.1 mV from 30 to 32 us at +50 mV input at ss_cold.
- The steady shift from the DC-path charge is -144 to +91 mV (see "Common-mode shift from DC-path charge"), and the small-signal benches started from it moved by no more than 0.1 MHz or 0.2 deg.
- The gain records start from the steady common mode through a bench source of their own, so the product's release gap does not reach them.

A gap at release carries over almost one to one to the end of the 32 us record (-17.1 mV at release gave -4.5 mV from 30 to 32 us, 0 mV gave +12.1 mV). With the virtual grounds held on the output common mode during the reset (run S), settle_us stays at 10.156 us and the settled value moves from 452.60 mV to 452.50 mV (-0.022%), no more than the 0.025% that the deck's own time points carry (see "Settled value of the CCA settling bench"). The gap therefore costs no row: the settling keeps its 9.8 us margin to the 20 us limit, and the gain records and the conversion see a few millivolts of input common mode among tens. The conversion was not run with any of the changes below.

## Attempts without a layout change

Each run is `signoff sim` of a scratch configuration that includes signoff/nanchop.toml and adds a copy of cca_settle with the change, merged extracted core, 32 us record, two runs side by side beside four to six other simulations. The release instants were checked on the RTL alone in Icarus, for four enable phases.

| Run | Change | Corner | Release after enable | Gap before the edge | Printed gap | settle_us | Settled value | Wall time |
|---|---|---|---|---|---|---|---|---|
| CI of bc1d545 | none | ss_cold | 8.38 us | -17.4 mV | -7.44 mV | 10.156 | 452.61 mV | |
| CI of bc1d545 | none | ff_cold | 8.38 us | -3.5 mV | +12.13 mV | 10.136 | 464.78 mV | |
| 1 | cca_reset held 20 cycles longer (CcaRelease 39, IntRelease 44), valid unchanged | ss_cold | 16.19 us | -2.23 mV | +7.75 mV | 17.969 | 452.52 mV | 10.3 min |
| 1 | the same | ff_cold | 16.19 us | -0.11 mV | +15.54 mV | 17.949 | 464.78 mV | 10.1 min |
| 2 | cca_reset opened on the falling ph1 edge of a chop-low half, 4.6 ns before the rising chop edge | ss_cold | 8.57 us | -17.1 mV | -17.67 mV | 10.156 | 452.60 mV | 11.2 min |
| 2 | the same | ff_cold | 8.57 us | -4.13 mV | -4.13 mV | 10.136 | 464.78 mV | 10.3 min |
| 2 | the same | tt | 8.57 us | -6.44 mV | -6.59 mV | 10.156 | 459.05 mV | 10.2 min |
| S | bench only: virtual grounds pulled to the output common mode through 5 kOhm while the reset is asserted | ss_cold | 8.38 us | -0.09 mV | +9.60 mV | 10.156 | 452.50 mV | 11.2 min |

The gaps before the edge of the two CI rows are read from run 1's record, which is the same circuit until 8.4 us, and their settled values are the 32 us estimates of the table in "Settled value of the CCA settling bench". S is a sensitivity run, not a fix, because the product has no such source.

Run 1 shows how the gap decays while the reset holds. At ss_cold it falls from -17.4 mV at 8.4 us to -5.1 mV at 13 us and -2.4 mV at 16 us, about a 3.9 us time constant toward 0 mV, so 1 mV would need a release near 19.3 us. The output settles 1.6 to 1.8 us after the release, so the 20 us settling limit allows a release at about 18.2 us at the latest, and int_reset must also open before valid. Run 1 already spends 7.8 us of the settling margin and leaves the integrators 1.2 us before valid. ff_cold reaches 1 mV at about 11.3 us.

Run 2 moves the release out of the ph1 kick, so the printed figure becomes the gap the reset leaves (-17.67 against -17.1 mV at ss_cold, and -6.59 mV at tt where the CI run printed +7.24 mV). It changes neither the gap nor the settling. Note that its flop samples chop 4.6 ns before the chop edge, a margin that the synthesized sequencer would have to meet.

No attempt meets 1 mV at ss_cold, so the sequencer and its views are unchanged. The third attempt, a DC path opened for part of the reset, cannot be made from outside the core, because cca_open closes the path with dcp OR rst.

## Fix

Not made. The gap costs no row, so the plan's 1 mV is not needed by the specification. A fix of the gap itself lies in the drawn core:

- A smaller reset resistor is bounded by the loop's feedback factor during reset.
- Keeping the DC path open during reset would leave its segments to be charged through the pulsed closures after release, which is worse.
- The segments could instead start from the output common mode, which needs the power-down state of the core's nodes to change.

The printed figure should be read before the ph1 edge that opens the reset (2 to 3 ns before the crossing), or the reset should open on the falling ph1 edge as in run 2.

With the regulated-cascode amplifier the clean-clone CI run reads -10.14 mV at ss_cold, +4.82 mV at tt, +7.32 mV at ff_hot, -2.45 mV at ss_hot and +6.68 mV at ff_cold at release (cca_settle, schematic), still short of the 1 mV planned. Those are printed figures, read inside the ph1 kick.

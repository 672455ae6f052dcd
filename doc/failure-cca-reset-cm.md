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

Run: `signoff sim signoff/nanchop.toml cca_settle --corner CORNER` at each corner, schematic. One run took 6.5 to 8.8 min of wall time and 6.4 to 7.4 min of one core.

## Cause

The virtual grounds approach the output with a time constant of about 1.9 us at tt and 2.4 us at ss_cold, read from the same records between 2 and 8 us, not the 0.9 to 1.4 us of the reset resistor and the input capacitors alone. During reset the DC path is closed throughout, so its six segments (about 3.3 pF of strip capacitance in all) charge from the output through 6 MOhm and draw current from the virtual ground while they do. Their slowest mode is near 8 us at tt and 12 us at ss_cold, longer than the reset.

After release the gap moves toward the shift that the DC-path charge sets (see "Common-mode shift from DC-path charge"), -10 mV at 31 us at ss_cold.

## Fix

Not made yet. A smaller reset resistor is bounded by the loop's feedback factor during reset. Keeping the DC path open during reset would leave its segments to be charged through the pulsed closures after release, which is worse. The segments could instead start from the output common mode, which needs the power-down state of the core's nodes to change.

With the regulated-cascode amplifier the clean-clone CI run reads -10.14 mV at ss_cold, +4.82 mV at tt, +7.32 mV at ff_hot, -2.45 mV at ss_hot and +6.68 mV at ff_cold at release (cca_settle, schematic), still short of the 1 mV planned.

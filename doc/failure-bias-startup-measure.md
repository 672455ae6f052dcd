# Start-up bench blind to a bias that never starts

## What failed

bias_startup timed the settling of the bias current against the run's own final current and clamped a negative time to zero. A beta multiplier left in its zero-current state settles at once on its own final value, so it read about 0 us and passed. With the start-up device's gate tied to vss (tests/faults/bias_startup_gate.patch) the loop stayed at 6 pA at ss_cold and 0.16 nA at ff_cold for the whole 30 us record, and the old measure printed 1.30 us at ss_cold.

## Fix

The bench now writes the sink current and enable to a record, and benches/bias_startup_post.py (meas/startup.py) times the current to within 2% of the current expected at the run's corner. A final current more than 30% from it, or one that never enters the band, is given the whole 30 us record after the reference, which fails the 5 us row. The expected currents are the final currents of this bench at ramp_us 0 on the extracted bias, one run a corner:

| Corner | Expected current (uA) |
|---|---|
| tt | 9.7141 |
| ss_cold | 6.5281 |
| ss_hot | 10.601 |
| ff_cold | 8.5207 |
| ff_hot | 14.161 |

A change to the bias that moves its current must renew this table from a run of the changed bias, because a current 2% off the table reads as not started.

## Figures

Extracted bias, `signoff sim signoff/nanchop.toml bias_startup --corner C`, before and after:

| Corner | Enable, old (us) | Enable, new (us) | 50 us ramp, old (us) | 50 us ramp, new (us) |
|---|---|---|---|---|
| tt | 0.1211 | 0.1211 | 0 | 0 |
| ss_cold | 0.1297 | 0.1297 | 0 | 0 |
| ss_hot | 0.1388 | 0.1388 | 0 | 0 |
| ff_cold | 0.1100 | 0.1100 | 0 | 0 |
| ff_hot | 0.1302 | 0.1302 | 0 | 0 |

During a 50 us ramp the current is already within 2% of its corner's value when vdd reaches 0.997 to 1.083 V, before the ramp ends, so that case reads zero.

With the planted fault the row fails at three corners: tt 11.01 us (the loop starts on leakage), ss_cold and ff_cold 30 us (never started, final current 100% low). ss_hot (4.02 us) and ff_hot (0.58 us) start on leakage.

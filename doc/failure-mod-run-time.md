# Modulator transient run time

## What failed

The first 62 us modulator_dc run was stopped by its 20 minute limit at tt. An 8 us run had taken 233 s for 13,200 time points, which is 17.6 ms a point and about 650 points in each 390.6 ns modulator cycle. The edges of the clocks and switches set the step, not TMAX.

## Attempts

We timed 4 us runs of the same deck at tt, one at a time against the default tolerances.

| Change | Time points | Wall time | Result |
|---|---|---|---|
| none (reltol 1e-4, TMAX 2 ns) | 6,585 | 116 s | reference |
| reltol 1e-3 | 4,131 | 58 s | |
| no TMAX (step capped at the 1 ns TSTEP) | 8,357 | 138 s | |
| abstol 1e-10, vntol 1e-5, chgtol 1e-13 | 4,217 | 76 s | |
| the same with TMAX 10 ns | 2,910 | 70 s | failed at 9.0 us in the full run |

The supply current agreed to 0.03 uA in every case. The run with loosened absolute tolerances and TMAX 10 ns stopped at a falling chop edge with "timestep too small" at the internal node of a kit clock buffer.

## Fix

The deck keeps the tolerances of the configuration and TMAX 2 ns. The record is 56 us, which gives 130 samples after the integrators settle, against the 127 that a sinc2 of 64 needs. The bench ran for 21 minutes at tt and 24 minutes at ss_cold, so it carries `minutes = 40` in the development configuration. It is a check of the modulator alone and has been run at tt, ss_cold and ff_hot only.

# Settled value of the CCA settling bench

cca_settle wakes the loaded core from power-down at +50 mV (full scale) and times the demodulated output, averaged over each chop period, to within 0.5% of its settled value. In CI the settled value is the mean of the last quarter of a 32 us record. A slow tail with a 67 us time constant of up to about 2% would pass that as settled, so the bench also runs a 200 us record (`make settle-long`, which sets `record_us=200`), whose settled value is the mean of the last 16 chop periods before 200 us (meas/settle.py, `settled_value`), and then prints how far the 32 us estimate lies from it (`early_final_error_pct`). The whole record must stay within the band after the settling time either way.

CI does not run the 200 us record. The clean-clone CI run of bc1d545 ran it at all five corners on the merged extracted core, where it took 70 to 81 minutes of wall time a record with eight runs on the machine, and with the ten conversions beside those five records the run went past CI's 120 minutes. Its figures:

| Corner | settle_us, 200 us record | Settled value (mV) | Last quarter of 32 us against it | Virtual grounds minus output common mode at release |
|---|---|---|---|---|
| tt | 10.156 | 459.04 | +0.0049% | +7.24 mV |
| ss_cold | 10.156 | 452.65 | -0.0082% | -7.44 mV |
| ss_hot | 10.156 | 452.54 | +0.0029% | +1.61 mV |
| ff_cold | 10.136 | 464.76 | +0.0051% | +12.13 mV |
| ff_hot | 10.156 | 465.28 | +0.0016% | +11.44 mV |

The 32 us estimate lies within 0.0082% of the 200 us value at every corner, a sixtieth of the 0.5% band, and the settling time is the same with either. The slow tail that the long record guards against is therefore not there in the present circuit, and CI keeps the 32 us record (signoff/pending, cca_settle_record).


## First runs

Schematic, `signoff sim signoff/nanchop.toml cca_settle --corner C`, two runs side by side on a machine shared with other simulations:

| Corner | settle_us, 32 us record | settle_us, 200 us record | Settled value (mV) | Last quarter of 32 us against it | 32 us record, wall / CPU (min) | 200 us record, wall / CPU (min) |
|---|---|---|---|---|---|---|
| tt | 10.156 | 10.156 | 461.21 | -0.0043% | 6.2 / 5.6 | 49.0 / 42.1 |
| ss_cold | 10.156 | 10.156 | 454.51 | -0.0176% | 6.9 / 6.3 | 55.5 / 48.2 |

The output still creeps toward its settled value after 32 us, but by far less than the band. Mean of eight chop periods against the settled value:

| Time (us) | 20 | 32 | 50 | 80 | 120 | 160 |
|---|---|---|---|---|---|---|
| tt | -0.0073% | -0.0042% | -0.0039% | -0.0018% | -0.0006% | 0.0000% |
| ss_cold | -0.0224% | -0.0173% | -0.0122% | -0.0064% | -0.0035% | -0.0013% |

ss_hot, ff_cold and ff_hot were not run with the long record.

## Cost

The deck takes about 700 time points a microsecond all the way through (141,398 points for 201 us at tt), because the clock edges hold the step: 40 source breakpoints a chop period, and only 23% of the steps reach TMAX (5 ns). The 200 us record therefore costs 6.3 times the 32 us one, 42 to 48 CPU minutes a run against the 8 budgeted, or about 220 CPU minutes for the five corners.

A longer TMAX does not give a cheaper record that can be trusted. A 32 us record at tt with TMAX 20 ns had 16% fewer points, but its chop-period means were 0.125% away from those of the 5 ns record from 12 us on, a quarter of the 0.5% band, and it took no less CPU time on the shared machine (392 against 334 s). Running the part after 40 us at a longer TMAX would carry the same error into the settled value. A single ngspice transient also keeps one TMAX for its whole length.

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

## Profile at tt

The deck as CI runs it, `signoff sim signoff/nanchop.toml cca_settle --corner tt` with the merged extracted core, gave settle_us 10.156, a settled value of 459.058 mV (last quarter of 32 us) and 7.24 mV at release, in 21,614 time points and 10.3 CPU minutes (14.7 minutes of wall time beside six to eight other simulations). It holds 382 MOS:

| Part | MOS | In the product |
|---|---|---|
| Core, cca_open with its chop-phase and DC-path logic | 173 | yes |
| Bias cell, with a PMOS load on each OTA sink | 43 + 2 | yes (the loads are the bench's) |
| Sequencer, stop gates and output buffers | 32 | yes |
| Gating of chop and dcp | 12 | yes |
| Load switches, ten transmission gates | 20 | a copy of INT1's input |
| Load phase inverters | 6 | no |
| Load DAC flip-flop, two NAND2 and two inverters | 46 | no |
| Gating of ph1, ph1e and ph2 for the load | 18 | no (the modulator's own gates stand in) |
| Bench clock buffers, five buf_4 and the or2_2 of dcp | 26 | no |
| Enable buffer | 4 | no |

The core also holds 226 rhigh devices and the bias cell 6. The core, the bias cell with its loads, the sequencer and the gating of chop and dcp come to 262 MOS, so no change to the rest of the bench can remove more than 31% of the devices.

The clock sources set 40 breakpoints a chop period, at 32 distinct instants:

| Source | Breakpoints a chop period | Instants of its own | Used by |
|---|---|---|---|
| chop | 4 | 4 | core (through its gate), sequencer |
| ph2 | 8 | 8 | load |
| ph2d | 8 | 4 (its fall shares ph2's) | nothing in this deck |
| ph1 | 8 | 8 | load, sequencer |
| ph1e | 8 | 4 (its rise shares ph1's) | load |
| dcpa and dcpb | 4 | 4 | core (through the or2_2 and its gate) |

Accepted time points a chop period, averaged from 12 to 32 us, by window from the rising chop edge:

| Window (ns) | What switches | Points |
|---|---|---|
| 0 to 40 | chop rises, ph2 and ph2d rise | 75.4 |
| 40 to 159 | nothing | 23.4 |
| 159 to 185 | dcp in even periods | 27.2 |
| 185 to 230 | ph2 and ph2d fall, ph1 and ph1e rise | 53.7 |
| 230 to 383 | nothing | 31.1 |
| 383 to 390.6 | ph1e and ph1 fall | 45.5 |
| 390.6 to 430 | chop falls, ph2 and ph2d rise | 76.0 |
| 430 to 550 | nothing | 24.4 |
| 550 to 580 | dcp in odd periods | 27.9 |
| 580 to 620 | ph2 and ph2d fall, ph1 and ph1e rise | 56.1 |
| 620 to 775 | nothing | 43.0 |
| 775 to 781.25 | ph1e and ph1 fall | 32.1 |
| Chop period | | 515.7 |

The four stretches where nothing switches take 122 points, held by the 5 ns TMAX. The other 394 follow the edges. The windows that hold only edges of the load's phases take 187 points, and the two where chop and ph2 rise together another 151. The ph2d rise, which nothing here uses, costs about 14 points at each of its two edges a period. A period taken at TMAX throughout would hold 156 points, only 3.3 times fewer, so a record three to five times cheaper cannot come from the points alone.

## Third attempt: a leaner bench

We tried to make the bench cheaper without touching the core, its load switches, the sequencer or the bias. Every row is at tt on the merged extracted core, and the last column compares the chop-period means from 11 us on with those of the deck as CI runs it (459.058 mV at 32 us).

| Variant | MOS | Points a chop period | settle_us | At release (mV) | Chop-period means against the deck |
|---|---|---|---|---|---|
| deck as CI runs it | 382 | 515.7 | 10.156 | 7.24 | |
| no ph2d source or buffer | 378 | 487.1 | 10.156 | 7.25 | +0.025% |
| A: no ph2d, and four sources on the ph2 source's edges replace the DAC flip-flop and its gates | 332 | 487.0 | 10.156 | 6.44 | +0.027% |
| B: no ph2d, and two sources on the ph1 source's edges replace the flip-flop alone, so its gates stay | 344 | 487.1 | 10.156 | 7.30 | +0.020% |
| bench clocks straight from their sources, no kit buffers, no ph2d (14 us record) | 352 | 474 | 10.156 | 6.19 | +0.0066% |
| the same with `.option minbreak=150p` | 352 | the same points | | | |

Removing ph2d alone moves the settled value by +0.025%, although ph2d drives nothing in the deck. The step appears at the reset release and stays the same to the end of the record, so the trapped state at release depends on the time points around it at that level. Against the deck without ph2d, A lies within +0.002% and B within -0.006%. No change that moves the time points therefore holds the settled value within 0.005% of the deck's, and the deck's own figure carries about 0.025% from its time points alone, a twentieth of the 0.5% band. A opens the DAC switches before the bottom plates, where the gates open them after, and its release figure moves by 0.8 mV. B keeps the gates and moves it by 0.05 mV. Without the kit buffers a period takes 3% fewer points, but the chop-period means move by -0.017% against the deck without ph2d and the release figure by 1 mV, so the buffers stay.

A at 200 us, `signoff sim` of a copy of the configuration with A's deck and `--at record_us=200`:

| Corner | settle_us | Settled value (mV) | Last quarter of 32 us against it | At release (mV) | Points | CPU / wall (min) |
|---|---|---|---|---|---|---|
| tt | 10.156 | 459.163 | +0.0043% | 6.44 | 124,410 | 47.1 / 53.0 |
| ss_cold | 10.156 | 452.686 | -0.0090% | -8.66 | 122,326 | 49.8 / 56.1 |

Against the CI run of bc1d545 in the first table, the settling time is the same, the settled value lies +0.027% (tt) and +0.008% (ss_cold) away, and the early estimate's error is the same to within 0.001%. Both runs shared the machine with six to eight other simulations, where the deck as CI runs it took 618 s for 21,614 points at tt. Scaled to the 141,398 points of its 200 us record, that is about 67 CPU minutes. A therefore saves about 30% (12% of the points and 13% of the devices), and the 200 us record still takes 47 to 50 CPU minutes a run, four times the 12 minutes aimed at. CI keeps the 32 us record, and the deck is unchanged.

What remains is the product's or the load's own. The core, bias, sequencer and gating hold 262 of the 382 MOS, and the edges of chop, dcp and the load's three phases hold 394 of the 516 points a period. A 200 us record at about 12 CPU minutes would need a load with fewer edges, which would no longer be INT1's input, or a shorter record.

## The settled value of `make settle-long`

From 1c7fdbf on, the post script compared `record_us * 1e-6` with 200e-6. In floating point 200 * 1e-6 lies just below 200e-6, so the 200 us records of `make settle-long` took the last quarter of their first 32 us as the settled value and printed no early_final_error_pct. The length is now compared in microseconds (meas/settle.py, `record_final`), and a record given as 200 us that ends short of it fails. The figures of the CI run of bc1d545 above came from the earlier script, which always took the 200 us value.

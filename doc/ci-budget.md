# CI budget

CI runs every bench of signoff/nanchop.toml at every corner it names, eight runs at a time on the eight cores, each ngspice on one thread. We budget CI in CPU minutes, one core for one minute, against 480 (60 minutes on eight cores) as the target and 960 (the 120-minute CI limit) as the ceiling.

## CI run of 0a0ea47

This run (`bash .ci/run` on a clean clone, 8 cores, empty HOME) was the first with every bench and fault of the configuration: the ten conversions, the model bench, the sequencer's testbench, reset test and flow, and six faults. It exited 0 after 3,798 s (cca_core SIGNOFF PASS, nanchop SIGNOFF OPEN with the spec check at 2,262 s and the faults at 1,517 s).

| Job | Runs | Minutes a run | Total |
|---|---|---|---|
| conversion (ngspice analysis time) | 10 | 13.2 to 16.8 | 152 |
| model (block runs and Icarus, the bench's own CPU count) | 5 | 4.6 to 5.0 | 24 |
| model again, for the clock-order fault | 5 | about 5 | about 25 |

The conversions all ran to their end and no longer set the wall time. The faults ran after the spec check, one after another, and the clock-order fault's five model runs took most of their 1,517 s, so the faults now add about 25 minutes of wall time on a nearly idle machine. The other jobs were not counted from this run's folders.

The CI run of 1d50a59, with the model's testbench clocks and defaults changed and the circuit the same, exited 0 after 4,026 s (spec check 2,316 s, faults 1,674 s, conversions 913 to 1,010 s of analysis time each).

The CI run of 05d49ca, whose drawn core has the substrate-tie columns and whose circuit is otherwise the same, exited 0 after 3,679 s (spec check 1,954 s, faults 1,696 s, conversions 742 to 852 s of analysis time each).

## Sequencer benches

Run alone by hand, the reset test took about 1 s, the testbench 1.7 s of wall time (1.9 CPU seconds), and the flow bench 80 s of wall time, 1.4 CPU minutes, with the flow on one core (NUM_CORES = 1). Their limits are 1, 1 and 4 minutes. All three ran in the CI run of 0a0ea47.

## CI run of 011b487

This run (`bash .ci/run` on a clean clone, 8 cores, empty HOME) had the latch capacitors of the comparator, the DAC release of the modulator, the leak deck with its own tolerances, the 32 us settling record and the two configurations side by side. It exited 1 after 4,392 s: cca_core SIGNOFF PASS, nanchop SIGNOFF FAIL (conversion_typical and supply_current had no value, because both tt conversions stopped), and the four faults caught in 352 s. Minutes are counted from the run folders as below, cca_gain twice for its two ngspice processes, and only one short operating-point run by hand shared the machine near its end.

| Job | Runs | Minutes a run | Total |
|---|---|---|---|
| conversion | 10 | 36.3 to 40.7 for the five that completed; tt +40 and -40 mV and ff_cold +40 mV stopped after 20.2, 29.7 and 33.3; ss_hot +-40 mV ended within a minute with no operating point | 277 |
| cca_gain (leak runs, then 8 us records) | 5 | 4.9 to 9.8 | 88 |
| cca_offset | 20 samples at tt | 2.9 to 4.7 | 73 |
| cca_settle, 32 us record | 5 | 11.2 to 11.9 | 58 |
| cca_loop | 5 | 2.4 to 4.0 | 15 |
| cca_ac, cca_noise, cca_dc, cca_rails | 5 each | 0.9 to 1.9 | 25 |
| int1_loop, int2_loop, bias_startup, powerdown | 21 | 0.1 to 2.7 | 5 |
| Total of the spec run | | | 540 |

The spec run took 3,999 s of wall time. With all ten conversions at about 38 minutes, the conversion line would be about 380 and the spec run about 645 CPU minutes, about 90 minutes of wall time with the build, cca_core beside it and the faults. That is inside the 960 ceiling and over the 480 target, and the conversion still sets it.

## CI run of bc1d545

This run (`bash .ci/run` on a clean clone, 8 cores, empty HOME) had every CCA row and the conversion on the merged extracted core, the steady-common-mode starts, the 8 us gain records, the exact bench clocks, the default charge tolerance in the conversion deck, and cca_settle with a 200 us record. Minutes are counted as above, from the run folders, and cca_gain is counted twice for its two ngspice processes. A few short runs by hand shared the machine with it.

| Job | Runs | Minutes a run | Total |
|---|---|---|---|
| cca_core configuration (build, DRC, LVS, extraction, cca_ac) | 1 | 10 wall | about 12 |
| cca_gain (leak runs, then 8 us records, two at a time) | 5 | 6.0 at tt, 10.7 to 12.5 elsewhere | 111 |
| cca_offset | 20 samples at tt | 3.9 to 6.4 | 97 |
| cca_ac, cca_noise | 5 each | 1.1 to 1.3 | 12 |
| cca_settle, 200 us record | 5 | 79.0 to 81.8 | 401 |
| conversion | 10 | 27.0 to 45.4 for the eight that completed; ss_cold -40 mV and ss_hot -40 mV stopped after 31.1 and 15.6 | 332 |

The run exited 0 after 7,989 s (cca_core SIGNOFF PASS; nanchop SIGNOFF OPEN with the spec check at 7,632 s and the four faults caught in 245 s). The settling records took 401 CPU minutes and held five of the eight cores for 80 minutes while the conversions queued behind them, so the run went past CI's 120 minutes. CI therefore runs cca_settle with its 32 us record, which took 5.6 to 6.9 minutes a run before and is expected near 12 beside the conversions, and the 200 us record is `make settle-long` (doc/cca-settle-record.md).

Counted with the 32 us settling record, the same jobs come to about 650 CPU minutes: the conversions 332, cca_gain 111, cca_offset 97, cca_settle about 60, the other benches and the cca_core configuration about 40, and the four faults about 30. That is under the 960 ceiling and over the 480 target, and on eight cores it is about 85 minutes of wall time, which the CI run of the present commit has not measured. `make test` now runs the two configurations side by side, which takes the cca_core run (10 minutes in that run) off the wall time; a cca_core run beside a short nanchop run gave SIGNOFF PASS in 3 minutes. The conversion is the job that sets it: at 27 to 45 minutes a run on the extracted core beside seven other runs it costs more than twice the 15 minutes that the plan's budget takes, and the plan's 18-minute conversion is not reached.

## Earlier CI runs

### Measured cost

The CI columns come from the last clean-clone CI run (`bash .ci/run`, 6347 s of wall time, SIGNOFF OPEN), from the schematic. The minutes of a run are the wall minutes of its ngspice processes, read from its folder under build/signoff/nanchop/spec, from the deck's creation to the last file written. A run that hit its time limit is counted at that limit, because its log stops before it was stopped. The cca_gain command starts two ngspice processes at once and is counted twice. That second process put nine or ten processes on the eight cores, so these minutes add up to more than the 846 core-minutes that the run had, and every run is slower than it would be alone.

| Job | Runs | Minutes a run, CI run | Total, CI run | Planned total |
|---|---|---|---|---|
| conversion | 10 | tt 37.6 and 37.8, ss_cold 36.6 and 34.7, ss_hot 29.4 and 29.1, ff_cold -40 mV 31.0, ff_hot +40 mV 24.6; ff_cold +40 mV and ff_hot -40 mV stopped after 5.4 and 16.7 | 283 | 180 |
| cca_gain | 5 | 69 at tt; 120 at each of the other four, which hit the 60-minute limit | 549 | 60 |
| cca_settle | 5 | 11.5 to 12.8 | 61 | 40 |
| cca_offset | 20 samples at tt | 3.6 to 4.7 | 88 | 40 |
| cca_loop | 5 | 0.7 to 2.4; 4 at ss_cold (limit) | 10 | |
| cca_ac, cca_noise | 5 each | 0.1 to 0.3; 2 each at ss_cold (limit) | 5 | |
| int1_loop, int2_loop | 5 each | 0.1 to 0.2 | 1 | |
| bias_startup | 10 (two ramps) | under 0.1 | 1 | |
| powerdown | 1 (ff_hot) | 2.0 | 2 | |
| loops, ac, noise, start-up and power-down together | | | 19 | 40 |
| model bench, faults, cca_core analog configuration, sequencer flow | | not built yet | 0 | 115 |
| Total | | | 1,000 | 475 |

Counted this way the CI run used about 1,000 CPU minutes, over the 960 ceiling. The gain command alone took 549, because at four corners it ran into its 60-minute limit with two records still running, and the conversion took 283.

### CI run of 4291959

The clean-clone CI run after the second design review's repairs (`bash .ci/run`, 4525 s of wall time, SIGNOFF OPEN, schematic) is counted the same way, with cca_gain counted twice for its two ngspice processes.

| Job | Runs | Minutes a run | Total |
|---|---|---|---|
| conversion | 10 | 40.9 to 46.2 for the eight that completed; ss_cold -40 mV and ss_hot +40 mV stopped after 4.5 and 4.3 | 361 |
| cca_gain | 5 | 11.0 at tt, 20.2 to 20.7 at the other four (30 us records, two at a time) | 186 |
| cca_offset | 20 samples at tt | 3.0 to 4.3 | 74 |
| cca_settle | 5 | 8.5 to 9.2 | 44 |
| cca_loop, cca_ac, cca_noise, cca_dc | 5 each | 0.1 to 0.9 | 7 |
| int1_loop, int2_loop, bias_startup, powerdown | | under 2 | 4 |
| fault (cca_ac at five corners) | 1 | 14 s | under 1 |
| Total | | | 675 |

The gain command fell from 549 to 186 and no longer hits its limit. The conversion rose from 283 to 361, because the deck now runs with a charge tolerance of 1e-15 (about 1.35 times the points), and CI's wall time was set by the ten conversions, which started 23 minutes in and ran eight at a time. The total is over the 480 target and under the 960 ceiling, with the model bench, the analog configuration, two faults and the sequencer's flow still to come.

## Conversion with the bench clocks behind a driver resistance

These runs drove the bench clocks from pulse sources behind 400 Ohm instead of kit buffers, which saves about 11% of the time (Simulation profile of the whole-macro conversion). The deck keeps the kit buffers, because with the sources the tt +40 mV conversion stops at 15.43 us. The runs were made with `signoff sim signoff/nanchop.toml conversion --corner CORNER --at vin_mv=MV`, at most two conversions at a time, from the schematic.

| Corner, input | Completed | Minutes |
|---|---|---|
| ss_cold, +40 mV | yes | 24.7 |
| ff_hot, -40 mV | yes | 24.3 |
| ff_cold, +40 mV | stopped at 31.84 us | 13.8 |
| tt, +40 mV | stopped at 15.43 us | 5.3 |
| ff_cold, -40 mV | stopped at 63.48 us | 25.9 |

The deck in use, with the kit buffers, took 27.6 minutes for the same ss_cold conversion under the same conditions, and 34.7 minutes in the CI run with eight runs sharing the machine. At 25 to 28 minutes a run the ten conversions need 250 to 280 CPU minutes, against the 180 planned.

## What closes the gap

- cca_gain: at every corner but tt the command runs the two corner records and then the two tt records, four gain records in all. Shortening the records after the 100 us comparison, and taking the tt records once, brings it near the planned 60.
- conversion: the bench-side levers are spent (Simulation profile of the whole-macro conversion, Conclusion). The rest lies in fewer cell stages between the clock pins and the switches inside the macro, and in a shorter record.
- cca_offset: twenty samples of 4.4 minutes cost 88, twice the plan.
- The faults, the model bench and the analog configuration of the drawn core are not built yet and take 115 of the plan, so the jobs measured here must come down to about 365 for the target to hold.

## The full extraction in the macro configuration

With cca_open simulated from Magic's full extracted netlist (3,183 coupling capacitors and 235 resistor-body nets on top of its devices), single runs at tt outside CI took these times, several runs sharing the machine:

| Job | Minutes a run, extracted core | Estimated CI total |
|---|---|---|
| conversion | 55 and 57 (58,724 and 59,143 accepted points, about 1.4 times the schematic's time a point) | 570 |
| cca_gain | 21 process minutes at tt, about twice that at each other corner | 190 |
| cca_offset | 6.4 a sample | 128 |
| cca_settle | 9.3 | 47 |
| cca_loop, cca_ac, cca_noise, cca_dc, cca_rails | 0.3 to 4.4 | 15 |
| faults (cca_loop at five corners, twice) | 1.5 to 4.4 | 30 |

That is about 960 process minutes, or two hours on eight cores with no slack at all. A clean-clone CI run of it was stopped after 36 minutes: cca_gain's ten records on eight cores were still running and the conversions had only just started. The macro configuration kept the core's schematic until the merged netlist (doc/extracted-core-merge.md) brought the extracted core near the schematic's cost, and it simulates that netlist now.

## Wall time and the conversion waves

signoff runs eight jobs at a time and starts the conversions after the gain, offset and other CCA jobs, about 22 minutes into the macro run. Ten conversions of about 45 minutes on eight slots need a second wave unless two of them stop early. The clean-clone run of 4291959 had two early stops and took 75 minutes. In the run of 4262d0a only ss_hot +40 mV stopped early (6.25 us), so its tenth conversion (ff_hot +40 mV) could start only when the first of the others ended, and the run took 5571 s. A conversion that costs less, or one that starts earlier, is needed before CI is well inside its limit.

## Model bench and sequencer testbench

These two benches were added after the CI run of 011b487 and first ran in CI in the run of 0a0ea47 (above). By hand, one core at a time beside other jobs, the model bench took 4.5 minutes at tt, 6.4 at ss_cold, 6.6 at ss_hot, 5.6 at ff_cold and 5.6 at ff_hot, about 29 CPU minutes in all (doc/model.md, Cost). Four 8 us gain records take 70% of it. Its planted fault reruns it at every corner, about 30 more. The sequencer testbench takes under a second.

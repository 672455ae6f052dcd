# Simulation profile of the whole-macro conversion

The conversion deck (benches/conversion.sp) holds 516 PSP devices, of which 26 are the bench's clock buffers and 12 its enable and load buffers, and 164 poly resistors. Device evaluation takes over 80% of the run time, at about 20 us a device and Newton iteration, so the cost of a run is set by its time points and its iterations a point.

## Where the time points go

Each column is one run of the conversion deck at tt, +40 mV, under `signoff sim`. The table counts accepted time points in each window of the 781.25 ns chop period, averaged over the periods from 10.0 to 12.9 us, where the CCA chops and the modulator converts.

| Window (ns from the rising chop edge) | What switches | A | B | C | D |
|---|---|---|---|---|---|
| 0 to 30 | chop rises, ph2 and ph2d rise, DAC applied | 218 | 62 | 57 | 97 |
| 30 to 155 | nothing | 68 | 67 | 13 | 14 |
| 155 to 175 | dcp in even periods | 67 | 25 | 18 | 28 |
| 185 to 215 | ph2 and ph2d fall, ph1 and ph1e rise | 105 | 45 | 38 | 61 |
| 215 to 375 | nothing | 86 | 86 | 17 | 18 |
| 375 to 415 | ph1e and ph1 fall, comparator, chop falls, ph2 rises | 289 | 92 | 84 | 143 |
| 415 to 545 | nothing | 53 | 53 | 11 | 11 |
| 545 to 565 | dcp in odd periods | 66 | 24 | 19 | 31 |
| 575 to 605 | ph2 falls, ph1 rises | 82 | 32 | 27 | 49 |
| 605 to 765 | nothing | 84 | 84 | 17 | 17 |
| 765 to 781 | ph1e and ph1 fall, comparator | 77 | 39 | 35 | 51 |
| Points a microsecond | | 1,538 | 789 | 434 | 666 |

- A: the first configuration (reltol 1e-3, trtol 30, chgtol 1e-13, TMAX 2 ns). The sequencer's XSPICE devices made ngspice run with trtol 1, and 17% of the attempted points were rejected (3,701 of 21,171 in 13 us).
- B: the same with `xtrtol` set to trtol. Rejected points fell to 3% (346 of 10,655). Between edges every step is the 2 ns TMAX.
- C: B with TMAX 10 ns. The whole 71 us run took 30,832 points and 21.3 min.
- D: C with chgtol back at its default, the configuration now in use. The whole run took 45,807 points and 28.6 min while ten other runs shared the eight cores.

The first microsecond, with the macro in power-down and only the bench clocks and the gating cells switching, already takes 420 points a microsecond in C. The edge windows are set by the kit cells that the clocks pass through, not by the CCA or the integrators. Between edges the step is held by TMAX alone, so a longer TMAX saved half the points. The charge tolerance that kept the stack nodes of those cells honest (doc/failure-conversion-timestep.md) cost a third of the time back.

## Conclusion

One conversion now takes about 29 min at tt against 54 min for the first cut, so both polarities run in CI at every corner. The 18 min aimed at is not reached. The remaining levers are the edges: 38 bench buffers that could be sources behind a driver's resistance, fewer distinct edge instants within each phase change, and the gating cells on each clock.

The CCA gain records have the same structure. A 12 us gain record at tt with TMAX 10 ns instead of 5 ns took 13% fewer time points (7,118 against 8,162) and moved the demodulated output by 1 uV in 398.8 mV. That change is left for the work that shortens the gain records, which compares them with a 100 us record at three corners.

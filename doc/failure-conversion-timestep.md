# Whole-macro conversion stopped with 'timestep too small'

## What failed

The conversion deck stopped with 'timestep too small' in many runs, always within a few nanoseconds of a clock edge. At tt and +40 mV under the first configuration it stopped at 40.82 us every time. Later stops fell at tt -40 mV (12.31 us), ss_cold +40 mV (49.61 us), ff_cold +40 mV (12.31 us), ff_hot -40 mV (39.65 us) and, on the extracted core, at ss_cold +40 mV (32.2292 us) and ff_cold +40 mV (27.34 us). The message named `inp`, `refp`, `refn`, `xshunt.sn` or no node at all. A run that stopped did so at the same instant every time, and any change to the deck moved the stop.

The named node is no clue. ngspice reports the first node, in netlist order, that fails the convergence test, and `refp` is the first node of the deck that no ideal source fixes.

Three causes were found. The last one, a breakpoint that ngspice loses at the start of a clock period, explains the stops at the start of a clock edge. One stop while the comparator decides is not explained yet (Status).

## First cause: the charge tolerance

The configuration had loosened `chgtol` to 1e-13 C. The truncation-error test allows a charge error of about reltol times trtol times the larger of the charge and chgtol in each step, so with trtol 30 any charge below 0.1 pC was held only to about 3 fC a step. The internal stack nodes of kit cells hold a few femtocoulombs, so their charge was no longer watched at all, and they drifted past the rails within microseconds (the DAC select NAND's stack node reached 1.57 V by 6 us at tt). A single `sg13g2_nand2_1` shows the same: its stack node settles at 0.89 V with the default chgtol and reaches 2.02 V with 1e-13.

The configuration now leaves chgtol at its default.

## Second cause: the comparator decided while the loop was held

In power-down ph1g is low, so the StrongARM sat evaluating, tail on, on equal floating inputs. That made the operating point bistable, and at ss_hot the deck found none at all for some inputs. During the integrators' reset it decided every cycle on the 13 uV that the held loop left, and at ss_hot +40 mV the deck stopped at 6.24675 us with oa and ob together at 0.545 and 0.547 V, 1 ns after ph1 fell.

The modulator now holds the quantizer whenever int_reset is high, which the sequencer guarantees whenever run is low (int_reset is `~enable | int_hold`, and int_hold clears only on a ph1 edge after the synchronizer has raised run):

| Cell | Job |
|---|---|
| `sg13g2_or2_2` on the comparator clock | ph1g ORed with int_reset, so the StrongARM stays in its reset phase |
| `sg13g2_ebufn_2` on q | drives q low while int_reset is high, which also sets qb and, through the transparent latch, the bit to 0 |

int_reset falls while ph1 is high, so the first decision after release is the one at the next ph1 fall, as before. No offset is added. benches/strongarm_decide.sp drives the same cells, holds for its first ph1 pulse and checks that the bit is low while held: no wrong decision at tt. Every conversion since (below) found its operating point by dynamic gmin stepping, without the transient fallback.

## Third cause: lost breakpoints at the start of a clock period

### What the stops looked like

With the comparator held and chgtol at its default, ff_cold +40 mV stopped at 36.526125 us ('trouble with node refp', 13.6 minutes, 25,232 accepted points), which is exactly the start of the 94th rising ramp of ph1 and ph1e. The sequencer was silent by then: its inputs had been held low since valid rose at 19.73 us (the event log of the run shows no event after it), so the co-simulated sequencer was not the trigger. ff_hot -40 mV stopped at 70.3084 us, between the falls of ph1e and ph1.

### Every attempt at the stop

We ran the stopped deck again through ngspice's shared library (libngspice of the same build) from a short Python script that registers the synchronization callback. ngspice then calls it after every attempted time point with the time, the step that was tried and the step it proposes next, and whether the point was rejected, without changing the stepping. The run stopped at the same instant, with the same counts of accepted and rejected points as the batch run. These were the last attempts:

| Time (us) | Step tried | Result |
|---|---|---|
| 36.518125 | 10 ps | accepted (start of the ph2 and ph2d falls; the next breakpoint, 100 ps on, limits the first step to a tenth of it) |
| 36.523927 | 2.198 ns | accepted, lands on the ph1 ramp start |
| 36.526125 | 266 ps | Newton failed |
| 36.526125 | 33 ps, 4.2 ps, 0.52 ps, ... 0.25 as, 0.1 as | Newton failed every time, step cut by 8 |

After a breakpoint ngspice limits the first step to a tenth of the smaller of the last step and the distance to the next breakpoint. Here the first step was a tenth of the last step (2.66 ns), so no breakpoint lay within 2.66 ns: the end of the ph1 ramp, 100 ps on, was missing. That step crossed the whole edge while the bench buffers and every gate behind them switched, Newton failed, and no shorter retry converged either, down to the 1e-19 s minimum. The retries that fail at steps of attoseconds cannot fail for any physical reason. We did not find why ngspice cannot recover once this first attempt has failed. The 1,212 iterations that the statistics give for the last point (about 600, counted twice) are these twelve failed attempts.

### Why the breakpoint was missing

A periodic pulse source sets its next breakpoint when a time point lands on its current one, and it finds its place in the period with floor((t - TD)/PER). At the start of a period t - TD is k periods, and in double precision the quotient can come out just below k. The source then takes the point for the end of the previous period and sets no breakpoint at the end of the ramp that has just begun. For ph1 at 36.526125 us the quotient is 92.99999999999999, not 93.

A deck with nothing but the ph1, ph1e and chop sources of the bench, each into 1 kOhm and 10 fF, shows it without any circuit. Over the 71 us record:

| Source edge | Periods | First step after the ramp start over 10 ps |
|---|---|---|
| ph1 rising, decimal times | 181 | 38 (all but one where the quotient rounds down, among them the 3rd and the 94th) |
| chop rising, decimal times | 90 | 11 |
| ph1e and ph1 falling, chop falling | 181, 181, 91 | 0 |
| every edge, times rounded to whole multiples of 2^-66 s | | 0 |

The same library run with the first step at 36.526125 us set to 10 ps, as the lost breakpoint would have set it, went through that edge and on to 39.85 us, where we stopped it. Its log holds 5,163 points sent back by the truncation-error test and only three Newton failures, all at ph1 ramp starts where the quotient rounds down (11.526125, 33.0105 and 39.651125 us, first steps of 253, 308 and 283 ps), and each of those recovered with one retry an eighth as long. So most of these edges pass in the whole macro, and a run stops only where the oversized first step fails Newton and no retry converges, which depends on the state of the circuit at that edge. That is why the stops were rare, why each deck stopped at its own instant, and why any change to the deck moved them.

The ff_hot -40 mV stop at 70.3084 us lies 187.5 ns after the 180th ph1 ramp start, another edge where the quotient rounds down, and just before the ph1 fall, which the source schedules from a point on the end of the rising ramp. We did not log the attempts of that run. The earlier stop at 7.03518 us (ss_cold -40 mV, about 2 ns after the start of a rising ph2 edge) was not examined again.

### Fix

The bench clocks (benches/lib/clocks.sp, which every clocked bench includes) have every time rounded to a whole multiple of 2^-66 s (about 14 zs). Period and breakpoint sums of the pulse sources are then exact in double precision, and the quotient is exactly k. The rounding moves no edge by more than 7e-21 s. The deck no longer sets `chgtol`.

Each time is a single `exact()` of a decimal constant, because ngspice writes a parameter expression into the netlist with 16 significant digits, which does not always give back the same double. The clock-only deck above, run with these sources, loses none of the 1,042 period starts of ph1, ph1e, ph2, ph2d, chop and the first dcp source over 71 us. The second dcp source still loses one of its 45 (at 15.39 us; at 6.02 us when its delay was written as `exact(tchop+tck+160n)`). We have not found why.

The conversion deck had these clocks first. The other clocked benches (cca_gain, cca_settle, cca_offset, the leak run, powerdown, modulator_dc, strongarm_decide, sequencer_cosim) take the same sources from the library since.

## Attempts

Each run is `signoff sim` of the conversion deck at the corner and input named, from the schematic, on a machine shared with other runs.

| Change | Run | Result |
|---|---|---|
| chgtol 1e-13 | tt +40 mV | stopped at 40.82 us |
| chgtol at its default | CI run | ff_cold +40 mV stopped at 12.31 us, ff_hot -40 mV at 39.65 us |
| bench clocks behind 400 Ohm instead of kit buffers | ff_cold +40 mV, tt +40 mV, ff_cold -40 mV | stopped at 31.84, 15.43 and 63.48 us |
| sequencer replaced by PWL sources at its RTL edges | ff_cold +40 mV | passed 32.2 us |
| sequencer RTL without its repeated assignments | tt +40 mV, clocks behind 400 Ohm | stopped at 15.43 us, as before |
| adc_bridge delays of 1 ns instead of 100 ps | tt +40 mV to 12 us | stopped at 8.40112 us, as before |
| chgtol 1e-15 in the conversion deck | CI run | 8 of 10 completed; ss_cold -40 mV stopped at 7.03518 us, ss_hot +40 mV at 6.63741 us |
| chgtol 1e-15, extracted core | tt, both inputs | completed; at the default chgtol stopped at 16.40 and 35.35 us |
| comparator held, sequencer clock stopped at valid, chgtol at its default | ff_cold +40 mV | stopped at 36.526125 us, a ph1 ramp start, after 13.6 min |
| the same | ff_hot -40 mV | stopped at 70.3084 us after 23.5 min |
| the same | ss_cold +40 mV | completed, 39.961 mV (0.098%), 548 uA, 25.1 min |
| the same, through libngspice with every attempt logged | ff_cold +40 mV | stopped at 36.526125 us, same counts; steps above |
| the same with the first step after 36.526125 us set to 10 ps | ff_cold +40 mV | passed the edge, stopped by hand at 39.85 us |
| clock times rounded to multiples of 2^-66 s, the second dcp delay as `exact(tchop+tck+160n)` | ff_cold +40 mV | completed, 39.883 mV (0.293%), 819 uA |
| the same | tt +40 mV | completed, 39.844 mV (0.391%), 888 uA |
| the same | ff_hot -40 mV | stopped at 65.6209 us, 0.5 ns after the start of the ph1 fall, while the comparator decides ('trouble with node refp', 32 min) |
| every clock time a single exact() constant (the deck as committed) | tt -40 mV, ss_hot +40 mV | both completed (Status) |

### Runs with exact clock times

The comparator is held while the loop is, and the stops at the start of a clock edge are explained and avoided in the conversion deck. Every run below is from the schematic at the default charge tolerance, and every one found its operating point by dynamic gmin stepping without the transient fallback.

| Deck | Corner, input | Completed | Decoded | Error | Supply | Accepted points | Minutes |
|---|---|---|---|---|---|---|---|
| decimal clock times | ss_cold +40 mV | yes | 39.961 mV | 0.098% | 548 uA | 45,535 | 25.1 |
| decimal clock times | ss_hot +40 mV | yes | 39.883 mV | 0.293% | 931 uA | 44,328 | 33.0 |
| decimal clock times | ff_cold +40 mV | stopped at 36.526125 us | | | | 25,232 | 13.6 |
| decimal clock times | ff_hot -40 mV | stopped at 70.3084 us | | | | 46,912 | 23.5 |
| exact, dcp delay as a sum | ff_cold +40 mV | yes | 39.883 mV | 0.293% | 819 uA | 50,019 | 38.4 |
| exact, dcp delay as a sum | tt +40 mV | yes | 39.844 mV | 0.391% | 888 uA | 47,348 | 32.8 |
| exact, dcp delay as a sum | ff_hot -40 mV | stopped at 65.6209 us | | | | 44,621 | 32.1 |
| as committed | tt -40 mV | yes | -39.883 mV | 0.293% | 888 uA | 47,466 | 27.6 |
| as committed | ss_hot +40 mV | yes | 39.844 mV | 0.391% | 931 uA | 45,207 | 27.7 |
Minutes are ngspice's analysis time with eight to ten other runs on the eight cores, so they are longer than the profile's. ss_cold -40 mV, ss_hot -40 mV, ff_cold -40 mV and ff_hot +40 mV have not been run on the deck as committed, nor has ff_hot -40 mV again. The power-down bench, with the decimal clocks it had then, gave 2.39 uA at tt and 9.25 uA at ff_hot with the held comparator (9.17 uA before).

## Fourth cause: a NaN left in the solution after a failed step through the comparator's regeneration

### What the stops looked like

The stops left after the exact clocks all fall about 1 ns after ph1 starts to fall, while the StrongARM regenerates. ff_hot -40 mV stopped at 65.6209 us on an earlier deck. The ph1 fall began on its breakpoint with a 10 ps step, and the comparator, with 2.7 mV at its inputs (no near-tie), regenerated with oa at 0.75 V and ob at 0.36 V at the last accepted point, 533 ps later. The truncation-error test had let the step grow to 98.7 ps, that step failed Newton, and every retry failed too, down to 1e-19 s.

In the clean-clone CI run of bc1d545 (merged extracted core, every bench on the exact clocks, the default charge tolerance) eight of the ten conversions completed and two stopped in the same way, each 1 ns after the ph1 fall at 386 ns into its period:

| Corner, input | Result | Error | Supply | Analysis time (s) |
|---|---|---|---|---|
| tt +40 mV | completed | 0.293% | 890.6 uA | 2,404 |
| tt -40 mV | completed | 0.293% | 890.9 uA | 2,402 |
| ss_cold +40 mV | completed | 0.488% | 550.7 uA | 2,716 |
| ss_cold -40 mV | stopped at 51.9495 us, 'trouble with node refp' | | | 1,859 |
| ss_hot +40 mV | completed | 0.195% | 933.6 uA | 2,372 |
| ss_hot -40 mV | stopped at 26.9495 us, 'cause unrecorded' | | | 931 |
| ff_cold +40 mV | completed | 0.391% | 821.6 uA | |
| ff_cold -40 mV | completed | 0.488% | 821.9 uA | 2,184 |
| ff_hot +40 mV | completed | 0.488% | 1,360.4 uA | |
| ff_hot -40 mV | completed | 0.586% | 1,360.7 uA | |

### What refuses the step

We ran the ss_hot -40 mV deck of that CI run again by hand (ngspice on the deck and netlist that signoff wrote, to 27.2 or 28 us). It stops at 26.9495 us every time, after the same 15,505 points, and `show` of the comparator's devices after the stop prints NaN for every terminal voltage and current of every PSP device in it. The solution vector that ngspice holds has become NaN.

Logged through libngspice, the run has two Newton failures in 69 clock periods, and both lie 1.0 ns after the start of a ph1 fall, on steps of 265 and 257 ps through the onset of the regeneration. The first, at 17.5745 us, recovered with a step an eighth as long. The second left a NaN, and no retry converged after it, down to 1.2e-16 s and below.

Reading the public ngspice source (its transient loop in dctran.c and its OSDI interface in osdiload.c, at a recent revision, not checked line by line against the 45 release) gives why no retry can converge. After a failed Newton attempt the transient loop cuts the step by eight and tries again, but it does not put back the last accepted solution. The built-in MOS models start each new attempt from voltages extrapolated from their own stored states, and they limit the change of each terminal voltage per iteration. The kit's PSP runs through OSDI, whose load evaluates every device at the last iterate and the compiled PSP has no limiting (its descriptor holds no limiting states). So once one attempt has diverged into a NaN, every later attempt starts from that NaN, whatever its step. This also explains the stops of the third cause, where the oversized first step after a lost breakpoint failed in the same way.

The regeneration is the fastest event in the macro. The latch nodes oa and ob carry only their devices' own capacitance, which we estimate at about 3 fF, so the cross-coupled pair regenerates with a time constant of a few picoseconds (an estimate, not measured), and the truncation-error test, which sees a quiet comparator until the onset, lets a step of a few hundred picoseconds through it.

### Attempts

Each run is the ss_hot -40 mV deck above, run to 27.2 or 28 us, two to four at a time on a shared machine.

| Change | Result | Points to 27 us | Analysis time (s) |
|---|---|---|---|
| none | stopped at 26.9495 us | 15,505 | 655 |
| `.option itl4=40` | stopped at 26.9495 us, same points | 15,505 | |
| `.option method=trap` | passed | 13,868 | 596 |
| trtol 7 in the deck | passed | 24,183 | 1,348 |
| breakpoints every 50 ps for 2 ns after each ph1 fall | passed | 27,722 | 1,281 |
| 10 fF from oa and from ob to vss | passed, no Newton failure in 69 periods | 15,681 | 869 |

trap passed this stop before, as it passed ff_hot -40 mV, but it was not tried on the ten conversions. A tighter trtol and the breakpoint comb cap the step through the regeneration and cost 1.5 and 1.8 times the points. The capacitance costs nothing, because it only slows the one event that the step control missed.

### Fix

The StrongARM has 14 fF of MIM capacitance from oa and from ob to vss (3 by 3 um each). It slows the regeneration about fivefold, so a step of the size that the truncation-error test allows before the onset spans a few time constants of it rather than tens. The comparator still has about 6.5 ns to decide, from the ph1 fall to the ph2 rise that closes the bit latch, and the extra charge costs about 0.1 uW. strongarm_decide, with its +-5 to +-50 mV inputs, made no wrong decision at the five locked corners and the six crossed ones (doc/crossed-corners.md).

With the capacitors, the two conversions that stopped in the CI run and the worst corner of the conversion row ran to their end (`signoff sim signoff/nanchop.toml conversion --corner CORNER --at vin_mv=-40`, merged extracted core, default charge tolerance, three runs beside five others on the machine):

| Corner, input | Before (CI run of bc1d545) | With the capacitors | Error | Supply | Accepted points | Analysis time (s) |
|---|---|---|---|---|---|---|
| ss_cold -40 mV | stopped at 51.9495 us | completed | 0.293% | 551.1 uA | 42,199 | 2,480 |
| ss_hot -40 mV | stopped at 26.9495 us | completed | 0.195% | 934.2 uA | 41,559 | 2,395 |
| ff_hot -40 mV | completed, 0.586% | completed | 0.781% | 1,360.7 uA | 42,991 | 2,387 |

Each found its operating point without the transient fallback. The ff_hot error moved by two steps of the decoder, within the spread that runs of that corner have shown (doc/conversion-accuracy.md). The ten conversions of CI are the rest of the check.

## Clean-clone CI run of 011b487

That run (`bash .ci/run`, empty HOME, 8 cores, 4,392 s) had the latch capacitors, the DAC release of doc/failure-mod-dac-release.md and the leak deck with its own tolerances. Five of the ten conversions ran to their end, and the five that did not are exactly the five whose operating point dynamic gmin stepping did not find:

| Corner, input | Operating point | Result | Error | Supply |
|---|---|---|---|---|
| tt +40 mV | gmin stepping failed, source stepping | stopped at 39.4493 us, 0.8 ns after a ph1 fall | | |
| tt -40 mV | gmin stepping failed, source stepping | stopped at 56.2462 us, 0.8 ns after a ph1 fall | | |
| ss_cold +40 mV | dynamic gmin | completed | 0.293% | 550.9 uA |
| ss_cold -40 mV | dynamic gmin | completed | 0.293% | 551.3 uA |
| ss_hot +40 mV | gmin and source stepping failed | transient operating point failed, no record | | |
| ss_hot -40 mV | gmin and source stepping failed | transient operating point failed, no record | | |
| ff_cold +40 mV | gmin stepping failed, source stepping | stopped at 59.7617 us, 0.8 ns after a ph1 fall | | |
| ff_cold -40 mV | dynamic gmin | completed | 0.0977% | 822.0 uA |
| ff_hot +40 mV | dynamic gmin | completed | 0.0977% | 1,360.5 uA |
| ff_hot -40 mV | dynamic gmin | completed | 0.0000% | 1,360.8 uA |

conversion_typical and supply_current, which read the tt conversions, therefore had no value, and nanchop ended SIGNOFF FAIL.

### The comparator is not held at the operating point

We ran the operating point alone on the tt +40 mV deck of that run (ngspice on the deck and netlist that signoff wrote, `op` in place of the transient). At the operating point the co-simulated sequencer's outputs are still low, because the digital side has produced no event yet, so int_reset reads 0 V although enable is low. The comparator's hold is taken from int_reset alone, so the StrongARM's clock is low and it sits evaluating on equal inputs: oa and ob at 0.5946 V, and q at 0.590 V with its hold buffer off. That is the bistable power-down state of the second cause above, which the hold was meant to remove. Without the latch capacitors dynamic gmin stepping still found a solution (q low), with them it failed, and source stepping then settled on the balanced one.

| Deck (tt +40 mV, operating point only) | Method | oa, ob | q |
|---|---|---|---|
| as in the CI run | gmin stepping failed, source stepping | 0.5946 V | 0.590 V |
| latch capacitors removed | dynamic gmin | 0.5946 V | 8e-6 V |
| DAC release change removed | dynamic gmin | 0.5946 V | 8e-6 V |
| hold taken from int_reset or not run (nor2b and inverter) | dynamic gmin | 3e-8 V | 2e-7 V |

run is low at the operating point too, and low is its power-down value, so a hold of int_reset or not run holds the comparator there as well as in the product. With that hold (a nor2b and an inverter ahead of the comparator's or2 and hold buffer), the tt decks of the CI run ran to their end by hand: +40 mV 0.1953% and -40 mV 0.0977%, 890.7 and 891.1 uA, 42,486 and 42,461 points (ngspice on the CI run's decks with the modulator so changed).

The hold is not the whole cause. The same change in a clone, run by `signoff sim` at ss_cold, ss_hot, ff_cold and ff_hot at both inputs, found no operating point at ss_hot and reached ff_cold's only by source stepping. The six runs that started completed:

| Corner, input (hold of int_reset or not run) | Operating point | Error | Supply |
|---|---|---|---|
| tt +40 mV (CI deck by hand) | dynamic gmin | 0.1953% | 890.7 uA |
| tt -40 mV (CI deck by hand) | dynamic gmin | 0.0977% | 891.1 uA |
| ss_cold +40 mV | dynamic gmin | 0.2930% | 550.9 uA |
| ss_cold -40 mV | dynamic gmin | 0.2930% | 551.3 uA |
| ss_hot +-40 mV | gmin and source stepping failed | no record | |
| ff_cold +40 mV | source stepping | 0.1953% | 821.7 uA |
| ff_cold -40 mV | source stepping | 0.0000% | 822.0 uA |
| ff_hot +40 mV | dynamic gmin | 0.0000% | 1,360.5 uA |
| ff_hot -40 mV | dynamic gmin | 0.0977% | 1,360.8 uA | The operating point alone of the ss_hot +40 mV deck, with the hold in place:

| Deck (ss_hot +40 mV, hold of int_reset or not run, operating point only) | Method |
|---|---|
| as it is | gmin and source stepping failed |
| latch capacitors removed | source stepping |
| DAC release cells (inv_1, dlygate4sd1, a21o) removed | dynamic gmin |

So at ss_hot the DAC release cells of doc/failure-mod-dac-release.md, with the latch capacitors, leave no path to the operating point. The delay gate was the part that the operating point could not pass.

### Fix of the operating point

Both changes are now in spice/modulator.spice:

- The comparator's hold is `rst or not run`. A nor2b gives `free = run and not rst`, which turns off the hold buffer on q, and an inverter gives `held`, which the or2 on the comparator clock takes in place of rst.
- The DAC enable is set by ph2dg and held by its own output until ph2on falls: `dacen = ph2dg or (dacen and ph2on)`, one a21o whose first input is its output. The DAC still starts on ph2d and still ends after ph2gb has risen, as with the delay gate. While run is low ph2on is low, so dacen is 0 at the operating point and the loop has one state there.

The operating point alone of every conversion deck (`signoff sim` of the conversion at each corner and input, stopped once the transient had begun):

| Corner | +40 mV | -40 mV |
|---|---|---|
| tt | dynamic gmin | dynamic gmin |
| ss_cold | dynamic gmin | dynamic gmin |
| ss_hot | dynamic gmin | dynamic gmin |
| ff_cold | dynamic gmin | gmin stepping failed, source stepping |
| ff_hot | dynamic gmin | dynamic gmin |

At ff_cold -40 mV source stepping ends in the held state (oa and ob at 0 V, q at 0 V, held at vdd), not in the balanced one of the CI run. The block bench of doc/failure-mod-dac-release.md gives 1.0003 to 1.0005 at the five corners with this DAC enable (int1_charge, `signoff sim`), and strongarm_decide, whose copy of the hold now has the same cells with run tied high, made no wrong decision at tt.

## Fifth step: a latch time constant above the step

With the operating point fixed, two of the first four conversions (`signoff sim`, merged extracted core, 14 fF on the latch nodes) stopped:

| Corner, input | Result | Error | Supply |
|---|---|---|---|
| tt +40 mV | completed | 0.293% | 890.7 uA |
| tt -40 mV | stopped at 20.3087 us, 0.8 ns after a ph1 fall | | |
| ss_hot +40 mV | completed | 0.293% | 933.7 uA |
| ss_hot -40 mV | stopped at 14.4497 us, 1.2 ns after a ph1 fall | | |

Both stops are the fourth cause again. We ran the two stopped decks again by hand (ngspice on the deck that signoff wrote, the full 71 us) with one change each:

| Change | tt -40 mV | ss_hot -40 mV |
|---|---|---|
| none | stopped at 20.3087 us | stopped at 14.4497 us |
| `itl4=50` | stopped at 20.3087 us | stopped at 14.4497 us |
| `method=trap` | completed, 0.1953% | stopped at 28.5127 us, 1.7 ns after a ph1 fall |
| breakpoints every 200 ps from 0.4 to 1.8 ns after each ph1 fall | completed, 0.0977% | stopped at 15.8158 us, 0.8 ns after a ph2 fall |
| 27 fF on each latch node instead of 14 fF | completed, 0.0977%, 891.1 uA | completed, 0.1953%, 934.3 uA |

More Newton iterations do not help, because the attempt that fails has already diverged. The implicit step through a regenerating latch behaves like `v(n+1) = v(n) / (1 - h/tau)`: once the step h nears the latch's time constant tau, the equation loses its meaning and Newton diverges, so the cure is a tau that stays above the steps the truncation-error test takes at the onset. Doubling the capacitance doubles tau. The comparator still decides ±5 mV correctly before the ph2 rise that closes the bit latch at all five corners (strongarm_decide, no wrong decision), and the two runs took 41,494 and 42,611 accepted points, as many as the 14 fF runs that completed.

The StrongARM now has 27 fF a side (4.24 by 4.24 um MIM, cells/strongarm.sch).

On that circuit, with OTA1's chop leak also neutralized (doc/failure-mod-int1-chop-leak.md), all ten conversions ran to their end (`signoff sim signoff/nanchop.toml conversion --corner CORNER --at vin_mv=V`, merged extracted core, default charge tolerance, all ten beside five model runs on the machine):

| Corner | +40 mV error | -40 mV error | Supply (+40, -40 mV) |
|---|---|---|---|
| tt | 0.3906% | 0.1953% | 890.8, 891.1 uA |
| ss_cold | 0.0977% | 0.1953% | 550.9, 551.3 uA |
| ss_hot | 0.1953% | 0.1953% | 933.8, 934.3 uA |
| ff_cold | 0.1953% | 0.2930% | 821.7, 821.9 uA |
| ff_hot | 0.0977% | 0.1953% | 1,360.5, 1,360.7 uA |

One step of the sinc2 decoder is 0.0977% at 40 mV.


## Clean-clone CI runs of 0a0ea47 and 1d50a59

All ten conversions ran to their end in both runs (`bash .ci/run`, empty HOME, 8 cores, 3,798 and 4,026 s), each found its operating point without the transient fallback, and the errors and supply currents were those of the table above to the last digit printed. Each took 793 to 1,010 s of ngspice analysis time, and 41,367 to 43,469 accepted points in the first.

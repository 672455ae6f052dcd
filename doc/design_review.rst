Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the kit notes. A second review of the plan raised
two further cases (R2-1 and R2-2), and a third review of the built design with
its drawn core raised DR-21 to DR-29. Each of these was worked by hand on the
plan, and the plan or the circuit was changed. DR-30 came later from the
model and changed documents only. The last column names the bench
that covers the case and says whether it has run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR-1
     - A DC-path pulse that always falls in the chop-high half acts as a sampled
       servo and shifts the output by up to G·Vin, so 40 mV clips.
     - blocks conversion
     - dcp alternates halves on successive chop periods, 160 ns after its chop
       edge (bench clock generator and cca_core's DC-path logic).
     - conversion prints the CCA output's per-side extremes: 0.170 to 0.680 V
       at tt (make conversion). cca_gain records 100 us after release; run at
       every corner in CI (gain 9.969 at tt).
   * - DR-2
     - CHI chopping during reset stores one chop phase on Cin, so the output
       alternates between 0 and 2·G·Vin for tens of microseconds.
     - blocks settling
     - During cca_reset CHI holds both Cin plates on inn and resumes at the
       next rising chop edge after release.
     - cca_settle at +50 mV: 10.14 to 10.16 us at all five corners.
   * - DR-3
     - A bare reset switch across Cfb makes the feedback factor unity and the
       Miller loop unstable during reset.
     - blocks settling
     - Each reset switch is in series with rhigh, now 0.2 MOhm (DR-18).
     - cca_loop prints the margins with the reset closed: 82.8 to 90.0 deg
       differential at all five corners (regulated-cascode amplifier).
   * - DR-4
     - A 0.60 V reference common mode against the CCA's 0.40 V moves 200 fC a
       cycle into Ci1 and turns off OTA1's PMOS half.
     - blocks conversion
     - refp 0.8 V and refn 0.0 V.
     - conversion prints OTA1's input common mode: 0.457 to 0.546 V at tt.
   * - DR-5
     - Short-channel thresholds add to more than 1.14 V at ss_cold, so a
       single-tail current-reuse OTA starves.
     - blocks conversion at ss_cold
     - Longer OTA inputs (PMOS 0.5 um, NMOS 2 um, because 10 um would need
       about 1.7 mm of width), a tail on each side, input common mode from a
       replica.
     - int1_loop and int2_loop print the OTA current at every corner: 183 to
       452 uA (INT1) and 108 to 259 uA (INT2), run at all five.
   * - DR-6
     - Switches sized at tt lose 15 to 35 times their conductance at ss_cold.
     - degrades gain drift
     - Every switch is sized from its ss_cold conductance for 9 time constants.
     - cca_gain and conversion at ss_cold. In the CI run of 1d50a59 the gain
       drift is -0.0278 to +0.0228% over the corners, and the conversion at
       ss_cold 0.0977% (+40 mV) and 0.1953% (-40 mV).
   * - DR-7
     - Extracted coupling across Cfb adds to it and moves the gain, and the
       model misses it.
     - blocks model agreement
     - Cin is ten copies of the Cfb unit with the same wiring. The model takes
       the core's charge gain from a block run.
     - model_agreement on the extracted core at every corner (0.000038 to
       0.000204%, CI run of 1d50a59) and cca_gain_drift there.
   * - DR-8
     - The wake-up table left out the synchronizer, so valid came late.
     - misses a requirement
     - Times count from the enable edge (valid at cycle 50, 19.5 us).
     - sequencer_cosim (own check in ngspice): valid 19.53 us after enable at
       the worst phase. sequencer_tb (row sequencer_bench, the model in
       Icarus, by hand and in the CI run of 1d50a59): valid at most
       19.5312 us after enable in 43 wake-ups, the latest with enable 3 ps
       after a ph1 edge, 0 failures.
   * - DR-9
     - The ph1 kick leaves too few time constants at 6 MHz, and the bandwidth
       spreads 2 to 2.7 times over corners.
     - degrades gain drift and noise
     - Band designed for 8 MHz at ss_cold with no ceiling, rppd bias resistor,
       12 nV/rtHz spot noise.
     - cca_ac: 9.29 MHz at ss_cold to 13.77 MHz at ff_hot. cca_noise: 17.3 to
       21.8 nV/rtHz, above the 12 aimed at and under the 30 of the row. Model
       inband_noise 6.40 to 10.89 uV in the CI run of 1d50a59, with OTA1's chop leak neutralized (24.7 to
       43.7 uV before, doc/failure-mod-int1-chop-leak.md, doc/model.md).
   * - DR-10
     - CI time was underestimated.
     - degrades the CI aim
     - sinc2 of 2 x 64 from valid, offset samples on cca_core alone, about
       twelve rhigh devices a segment, measured minutes on each bench.
     - .ci/run prints its wall time. The whole-macro conversion takes about
       29 min a polarity at tt and runs in CI at every corner (DR-16).
   * - DR-11
     - A narrow segment leaks only about 1 nS during its 2 ns closure.
     - degrades droop
     - Segment of a 2.75 um strip, with 20 and 60 um devices at each end
       around twelve of 152.4 um, switch 1u NMOS and 6u PMOS.
     - cca_gain prints the leak as the conduction of the held path (DR-15):
       6.125 nS at tt, 5.76 to 6.88 nS over the corners.
   * - DR-12
     - The CCA had a second state with the pair cut off at ss_hot, and its
       common-mode return ratio at the CMFB gate was negative below 30 kHz,
       so no common-mode margin could be measured.
     - blocks cca_cm_margin
     - The fold sinks are weaker than the fold sources, so the outputs come
       back with the pair off. cca_amp has separate pins for the output-stage
       drains and the driven outputs, and cca_loop breaks the whole
       common-mode loop there (doc/failure-cca-cm-loop.md).
     - cca_loop: cm margin 48.6 to 60.4 deg at the five corners, with the
       cross-check 1 + T = (1 + Tgate)(1 + Theld) within 0.2%. cca_rails
       returns to the same output common mode from vdd and from vss at every
       corner, 1.7 to 13.5 mV from the bias cell's vcm.
   * - DR-13
     - No DC operating point at ss_cold with the DC path closed.
     - blocks cca_noise, cca_bandwidth, cca_dm_margin
     - cca_ac, cca_noise, cca_loop and cca_dc start from the last point of a
       400 us settling transient of the same circuit (benches/settled.py) and
       fail if their operating point is more than 10 mV from it.
     - All four run at ss_cold; the largest difference printed is 0.4 mV.
       int1_loop and int2_loop now start the same way, with 100 MOhm giving the
       summing plates a DC path, and fail if the deck's log shows the
       transient fallback (doc/failure-int-loop-op.md).
   * - DR-14
     - The closed-loop gain fell 2.45% at ff_hot with the open-loop gain.
     - blocks cca_gain_drift
     - Regulated NMOS fold cascode, the first stage driving the output PMOS,
       the output NMOS AC-coupled (doc/failure-cca-open-loop-gain.md).
     - cca_dc: a0_db 96.2 to 102.3 at the five corners (own row). The
       saturation margin is met except by the output NMOS at the 0.15 V low
       output (16.2 mV at tt, -17.7 at ss_hot, -7.5 at ff_hot), which PSP's
       Vdsat floor bounds; listed in signoff/pending. cca_gain_drift -0.013%
       at ss_hot and -0.014% at ff_hot.
   * - DR-15
     - The leak spread from 4.4 to 11.7 nS, and a single decay toward a fixed
       end was biased by the charge injected at each closure.
     - blocks cca_gain_drift
     - Leak measured as the conduction of the path held 0.1 V either side of
       its far end, the two signs giving the leak and the charge apart
       (doc/failure-cca-leak-measure.md). The first cut's 6.74 nS was
       injection: its two-sign decay gave -0.95 nS.
     - cca_gain: 6.125 nS at tt, within 0.76 nS of it at every corner and
       within 1.25 nS at the crossed corners (doc/crossed-corners.md).
   * - DR-16
     - The conversion took 54 min a polarity, so CI could not hold it at five
       corners.
     - blocks every conversion row in CI
     - xtrtol set to the configuration's trtol, conversion TMAX 10 ns, gain
       records of 30 us after the 100 us comparison (doc/gain-record-length.md),
       two gain records at a time.
     - doc/simulation-profile.md: 613 points a microsecond, of which about
       287 come from the 16 edge instants of each chop period. The 18 min
       target is not reached (27.6 min at ss_cold alone, 41 to 46 min a run
       in CI with chgtol 1e-15). The last CI run took 4525 s and about 675
       process minutes (doc/ci-budget.md).
   * - DR-17
     - CHI's PMOS halves never conduct at a 0 V input common mode.
     - degrades offset and simulation cost
     - NMOS-only input chopper (chopper_n).
     - cca_offset in CI, 20 samples at tt: -2.42 to +1.76 uV (mean -3 sigma
       to mean +3 sigma).
   * - DR-18
     - With 0.5 MOhm the virtual grounds are 35 mV low at release at ss_cold,
       and the net charge of each DC-path closure shifts the common mode.
     - degrades ss_cold headroom
     - Reset resistor 0.2 MOhm.
     - cca_settle prints the gap at release: -10.1 mV at ss_cold and +7.3 mV
       at ff_hot in CI, because the closed DC path's own capacitance charges slowly
       (doc/failure-cca-reset-cm.md), still open. The charge per closure
       shifts the common mode by -144 to +91 mV (-7.3 at tt), and the CCA
       benches now start from that shift (DR-24).
   * - DR-19
     - At 60 deg about 1% of the ph1 kick is left at sampling.
     - degrades gain drift at ss_cold
     - Differential loop designed for 75 deg.
     - cca_loop: 93.3 to 96.7 deg with the reset open, 82.8 to 90.0 with it
       closed, at the five corners.
   * - DR-20
     - The conversion stopped with 'timestep too small' on a ph1 edge.
     - blocks conversion_typical and the main command
     - chgtol back at its default in the configuration. The stops that remain
       land at the start of a ph1 source ramp, and the conversion deck runs
       with chgtol 1e-15, which ran through the one at 8.40 us at tt
       (doc/failure-conversion-timestep.md). The cause is not found.
     - Explained and mended under DR-21: the comparator decided while the
       loop was held, and the bench's pulse sources lost breakpoints at ramp
       starts. The deck no longer sets chgtol.
   * - DR-21
     - The conversion stopped with 'timestep too small' at clock edges, by
       three mechanisms: the comparator deciding while the loop was held (and
       a bistable power-down operating point), a Newton failure on an
       oversized first step after a ph1 or chop ramp start, and a Newton
       failure on a step through the comparator's regeneration, 1 ns after
       ph1 falls. After the last two no retry converged at any step.
     - blocks conversion
     - The comparator clock is ph1g ORed with the hold, int_reset or not run,
       and q is driven low while it is held, so the bit is defined at the
       operating point and in power-down (spice/modulator.spice). The DAC
       enable holds itself through an a21o instead of a delay gate, with which
       ss_hot had no operating point.
       The sequencer's ph1 and chop inputs are held low once valid is high.
       Every bench clock time is a whole multiple of 2^-66 s
       (benches/lib/clocks.sp), because pulse sources lost the breakpoint at
       the end of a period's first ramp, and the conversion deck runs at the
       default charge tolerance. A failed step leaves a NaN in the solution,
       and every retry starts from it, because ngspice keeps the last iterate
       and the kit's PSP runs through OSDI without state extrapolation or
       limiting. The StrongARM's latch nodes carry 14 fF of MIM each
       (cells/strongarm.sch) were not enough, and 27 fF keep the latch's time
       constant above the steps that gear takes into its regeneration
       (doc/failure-conversion-timestep.md).
     - The step log of the stopped runs through libngspice, a deck of the
       clock sources alone (38 of 181 ph1 ramps lost their breakpoint, none
       with exact times), and `show` of the comparator's devices after the
       stop of the CI run's ss_hot -40 mV deck (NaN at every terminal). With
       the capacitance, that deck ran past its stop with no Newton failure,
       and the two conversions that stopped in the CI run of bc1d545
       (ss_cold -40 mV at 51.9495 us, ss_hot -40 mV at 26.9495 us) ran to
       their end (0.293% and 0.195%), as did ff_hot -40 mV (0.781%), by
       `signoff sim`. strongarm_decide made no wrong decision at the eleven
       corners. In the clean-clone CI run of 011b487 five of the ten
       conversions completed (0.0000 to 0.293%), and the five whose operating
       point gmin stepping missed did not, because the comparator sat
       evaluating at the operating point. With the hold of int_reset or not
       run, the self-holding DAC enable and 27 fF, every conversion deck found
       its operating point (nine by dynamic gmin, ff_cold -40 mV by source
       stepping into the held state), and all ten conversions ran to their
       end by `signoff sim` (0.0977 to 0.3906%), where with 14 fF tt and
       ss_hot -40 mV had stopped. The clean-clone CI run of 1d50a59 ran all
       ten to their end with the same figures.
   * - DR-22
     - The extracted core cost 1.78 times the schematic, because Magic writes
       every finger as a device.
     - blocks the extracted core in the macro configuration
     - layout/merge_extracted.py writes build/extracted/cca_open_merged.spice
       from signoff's extraction: fingers with the same nets and size as one
       device with m (ng moved the bandwidth by 3.4%), couplings under 0.5 fF
       grounded except among the signal nets. signoff/nanchop.toml names it
       as cca_open's extracted netlist.
     - doc/extracted-core-merge.md at tt against the full extraction: cca_ac
       -0.024%, gain -0.005%, offset mean -0.12 uV and 3 sigma -0.30 uV.
       Every CCA row and the conversion run on it in CI.
   * - DR-23
     - bias_startup read about 0 us for a bias that never starts.
     - blocks bias_startup
     - Settling is timed to within 2% of each corner's expected current
       (benches/bias_startup_post.py, meas/startup.py), and a final current
       more than 30% off prints the whole record, which fails the row.
     - Planted fault tests/faults/bias_startup_gate.patch (the start-up
       device's gate on vss in schematic and layout): 11.0 us at tt and no
       start at ss_cold and ff_cold in the patched copy. Entered as a
       [[fault]] on bias_startup.
   * - DR-24
     - The DC-path charge sets the virtual grounds' common mode -144 mV
       (ss_cold) to +91 mV (ff_hot) from the outputs' in steady state, which
       no bench reached.
     - degrades the CCA margins
     - Every CCA small-signal bench and cca_rails hold the virtual grounds at
       the steady shift that the leak run prints at their corner
       (benches/steady_cm.py, --steady-cm), and cca_gain starts its records
       there. The switch drive was not rebalanced
       (doc/failure-cca-dc-path-charge.md).
     - cca_ac, cca_noise, cca_loop and cca_dc at ss_cold and ff_hot from the
       steady and from the output common mode: within 0.1 MHz and 0.2 deg.
       cca_gain at every corner in CI. The leak deck now builds the dcp clock
       alone and sets its own tolerances, and reads the charge within 2.3% of
       the converged figure (-67.5 mV at tt, -84.3 at ss_cold, -41.5 at
       ff_hot); cca_ac and cca_loop moved by 0.03 MHz and 0.07 deg at most.
       150 us records show that its 14 us window is not the steady state
       (about -6 mV at tt, +34 mV or more at ff_hot), which stays open as
       dc_path_charge_accuracy.
   * - DR-25
     - cca_rails lost its start from vdd, and no row ran it.
     - leaves DR-12's second state unchecked
     - cca_rails pulls the outputs of a settled, running core to vdd and then
       to vss for 100 ns and reads the return 2 us later
       (doc/failure-cca-rails-start.md).
     - Own row cca_rail_return (at most 10 mV) at every corner in CI.
   * - DR-26
     - cca_settle's settled value came from a 32 us record, and the 30 us
       gain record rested on an older amplifier.
     - degrades cca_settle and cca_gain_drift
     - cca_settle can take its settled value from the last chop periods of
       a 200 us record (`make settle-long`). CI keeps the 32 us record, since
       five 200 us records beside the ten conversions ran CI past its 120
       minutes (doc/cca-settle-record.md). The 100 us gain comparison was
       repeated on the merged extracted core from the steady common mode.
     - The CI run of bc1d545 ran the 200 us record at the five corners: the
       32 us estimate within 0.0082% of it, settling 10.136 to 10.156 us.
       doc/gain-record-length.md: an 8 us record within 0.0006% of 100 us at
       tt, ss_cold and ff_hot, so the record is 8 us.
   * - DR-27
     - A 50 mV saturation margin is out of reach for the output NMOS at a
       0.15 V output.
     - degrades gain drift at full scale
     - Own row cca_full_scale_gain: incremental open-loop gain with the
       outputs held at 0.15 and 0.65 V, at least 80 dB. The saturation margin
       stays printed with its reason. `make conversion-full-scale` runs
       +-50 mV at ss_hot and ff_hot.
     - cca_dc at every corner in CI. The full-scale conversion record is in
       doc/conversion-accuracy.md.
   * - DR-28
     - The CCA load parked its DAC plates on one reference, so every kick had
       one sign and its settling error read as offset.
     - degrades cca_offset
     - The load's plates swap references every other cycle through a kit
       flip-flop (doc/cca-load-dac-pattern.md).
     - cca_offset at tt without mismatch: -0.174 uV before, -0.006 and
       +0.007 uV at the two phases after. cca_offset in CI.
   * - DR-29
     - The conversion lost more at ff_hot than the CCA's gain drift explains.
     - degrades conversion at ff_hot
     - ph2 and ph2d fall together, and the DAC switches opened about 100 ps
       before INT1's ph2 switches at ff_hot, so INT1 integrated their channel
       charge and the DAC acted 0.3% large. The DAC enable is now
       ph2dg or (ph2dl and ph2on) through kit cells, so the DAC lets go only
       after ph2gb has risen (spice/modulator.spice,
       doc/failure-mod-dac-release.md). Found with a fit of INT1's charge
       steps (benches/int1_charge.sp, benches/modulator_cca.sp). INT1's
       14.8% leak a sample through OTA1's chopped gate-drain capacitance does
       not move the gain. It is neutralized by 168 fF from each OTA input to
       its own-sign output, which leaves -1.8 to +2.9%
       (doc/failure-mod-int1-chop-leak.md).
     - The sample-to-DAC ratio of the block bench went from 0.99702 to
       1.00023 at ff_hot and is within 0.05% of 1 at every corner. Conversions
       by `signoff sim`: ff_hot -40 mV 0.0977% (0.586% before), ff_hot +40 mV
       and tt +40 mV 0.1953%. In the clean-clone CI run of 011b487 the five
       conversions that completed gave ff_hot 0.0000 and 0.0977%, ff_cold
       -40 mV 0.0977% and ss_cold 0.293% at both inputs. With the
       self-holding DAC enable the ratio is 1.0003 to 1.0006 at every corner,
       and the ten conversions gave 0.0977 to 0.3906% by `signoff sim` and
       in the CI run of 1d50a59, every one within the 0.5% aimed at.
   * - DR-30
     - Under 1 mV sines, the dead band of INT1's residual leak lifts the
       model's in-band noise over 12 uV at ff_hot.
     - degrades inband_noise
     - None in the circuit; the documents state the miss.
     - model bench, at 1 mV only.
   * - R2-1
     - In power-down nothing defines the CCA output, and through the reset
       path the virtual grounds. Left near vdd, the input common mode is still
       above the PMOS pair's headroom when the reset opens, and the leak then
       needs a millisecond to correct it.
     - blocks settling
     - In power-down both CCA outputs are pulled to vss, and through the closed
       reset path the virtual grounds too. They are released at bias_en, so the
       common mode approaches 0.40 V from below.
     - cca_settle starts with the virtual grounds and outputs at vdd and
       settles in 10.14 to 10.16 us at all five corners.
   * - R2-2
     - With enable tied high, or rising with the supply, the sequencer's
       flip-flops power up in any state and valid can mark wrong data.
     - misses a requirement
     - enable must stay low until vdd is within range, as the port table
       states. There is no power-on reset.
     - sequencer_tb holds enable high through a 10 us supply ramp on a second
       copy of the macro and checks that its outputs stay unknown until enable
       has been low, and that a ramp with enable low wakes as specified
       (doc/sequencer.md). The model forces bs and valid unknown only while
       vdd is out of range, so a later supply dip with enable high is not
       modelled.

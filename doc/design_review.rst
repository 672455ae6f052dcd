Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the kit notes. A second review of the plan raised
two further cases (R2-1 and R2-2). Each case below was worked by hand on the
plan, and the plan or the circuit was changed. The last column names the bench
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
     - Each reset switch is in series with 0.5 MOhm of rhigh.
     - cca_loop prints the margins with the reset closed: 79.3 to 80.8 deg
       differential at tt, ss_hot, ff_cold and ff_hot. The common-mode margin
       is not measured yet and ss_cold has no operating point.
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
     - cca_gain and conversion at ss_cold. cca_gain gives +0.14% there;
       conversion has not run outside tt.
   * - DR-7
     - Extracted coupling across Cfb adds to it and moves the gain, and the
       model misses it.
     - blocks model agreement
     - Cin is ten copies of the Cfb unit with the same wiring. The model takes
       the core's charge gain from a block run.
     - model_agreement and cca_gain_drift on the extracted core (not built).
   * - DR-8
     - The wake-up table left out the synchronizer, so valid came late.
     - misses a requirement
     - Times count from the enable edge (valid at cycle 50, 19.5 us).
     - sequencer_cosim (own check in ngspice): valid 19.53 us after enable at
       the worst phase. The sequencer testbench is not built.
   * - DR-9
     - The ph1 kick leaves too few time constants at 6 MHz, and the bandwidth
       spreads 2 to 2.7 times over corners.
     - degrades gain drift and noise
     - Band designed for 8 MHz at ss_cold with no ceiling, rppd bias resistor,
       12 nV/rtHz spot noise.
     - cca_ac: 8.03 to 11.6 MHz at tt, ss_hot, ff_cold and ff_hot. ss_cold has
       no operating point yet. Model inband_noise not built.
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
     - Segment width chosen from a simulated transient.
     - cca_gain prints the leak in nS. Under chgtol 1e-13 it read 11.7 at tt,
       4.4 at the ss corners, 6.7 and 7.6 at the ff corners. With the default
       chgtol the last CI read 6.74 at tt. The other corners were not reached
       within the bench's time limit. Still open.
   * - DR-16
     - The conversion took 54 min a polarity, so CI could not hold it at five
       corners.
     - blocks every conversion row in CI
     - The sequencer's XSPICE devices had made ngspice run with trtol 1, so
       xtrtol is set to the configuration's trtol. The conversion's TMAX is
       10 ns, because between clock edges TMAX alone held the step.
     - Profile of the time points in doc/simulation-profile.md: 1,538 points
       a microsecond before, 666 now, 28.6 min at tt. CI took 6347 s. The
       18 min target and the CPU-minute table of every CI job are not done
       yet.
   * - DR-20
     - The conversion stopped with 'timestep too small' on a ph1 edge.
     - blocks conversion_typical and the main command
     - chgtol back at its default. At 1e-13 the stack nodes of kit cells
       drifted past the rails (1.57 V and -1.22 V at tt) and Newton then
       failed at a later edge (doc/failure-conversion-timestep.md).
     - In CI the conversion completed at tt, ss_cold and ss_hot (both
       polarities) and at ff_cold -40 mV. It still stops at ff_hot -40 mV
       (39.65 us) and ff_cold +40 mV (12.31 us), so DR-20 stays open there.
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
     - sequencer testbench (not built), which must start with enable high
       during the supply ramp and check the documented rule.

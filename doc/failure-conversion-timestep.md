# Whole-macro conversion stopped with 'timestep too small'

## What failed

The conversion deck stopped with 'timestep too small' in most runs, always within half a nanosecond of a ph1 edge, rising or falling. At tt and +40 mV under the first configuration it stopped at 40.82 us every time. After the time-step changes of the simulation profile (xtrtol, TMAX 10 ns) it stopped at tt -40 mV (12.31 us), ss_cold +40 mV (49.61 us), and at 26.56 us at tt +40 mV with TMAX 2 ns. The message named `inp`, `refp`, `refn`, `xshunt.sn` or no node at all.

The named node is no clue. ngspice reports the first node, in netlist order, that fails the convergence test, and those bench nodes come first in the deck. The whole solution was failing to converge.

## Cause

The configuration had loosened `chgtol` to 1e-13 C. The truncation-error test allows a charge error of about reltol times trtol times the larger of the charge and chgtol in each step, so with trtol 30 any charge below 0.1 pC was held only to about 3 fC a step. The internal stack nodes of kit cells hold a few femtocoulombs, so their charge was no longer watched at all.

Those nodes then drifted past the rails within microseconds. At tt the node between the series NMOS of the DAC select NAND (`xmod.xdab.net1`) reached 1.57 V by 6 us, and by 15.4 us the node between the series PMOS of the latch-gate NOR (`xmod.xlgate.net1`, switched by ph1) had reached -1.22 V. The DAC select node reached the same 1.57 V with TMAX 2 ns and with reltol 1e-4 at the same reltol-trtol product, which points at the charge tolerance. We take it that a later edge on a device biased that far outside its range is what stops Newton: at each stop it failed at every step size down to 1e-20 s, also with itl4 = 100. The two stops that remain, at ff_hot and ff_cold, have not been traced.

A single `sg13g2_nand2_1` shows the effect. With A held high, B falling in 100 ps from an `sg13g2_and2_2` and the output driving the 4 um DAC PMOS, the stack node settles at 0.89 V with the default chgtol. With reltol 1e-3, trtol 30 and chgtol 1e-13 it reaches 2.02 V (TMAX 2 ns) and 2.11 V (TMAX 10 ns). With chgtol 1e-15 or 1e-16 it stays at 0.89 V. These runs were made by hand at tt and are not part of CI.

## Attempts

Each attempt changed one thing in the configuration of the time (reltol 1e-3, trtol 30 with xtrtol, chgtol 1e-13, TMAX 10 ns). The itl4 run used the PWL sequencer.

| Change (tt unless named) | Result |
|---|---|
| 0.5 pF pad capacitance on inp and inn, 100 Ohm loss across each sense-line inductor | passed 12.31 us in a 14 us run |
| the same with 0.5 pF on refp and refn too | stopped at 12.31 us (-40 mV), 35.4 us (+40 mV), 46.7 us at ss_cold and 40.6 us at ff_hot |
| sequencer as PWL sources instead of d_cosim | stopped at 15.43 us (+40 mV), 17.96 us (-40 mV) and 60.15 us at ss_cold |
| method=trap | stopped at ss_cold (12.50 us) and ss_hot (11.32 us), completed at ff_hot -40 mV |
| itl4 = 100 | stopped at the same instant |
| reltol 1e-4 with trtol 300 | passed one stop, then stopped at 32.23 us; the ss_cold operating point failed |
| chgtol back to its default of 1e-14 | stack nodes within the rails, 11% more time than with 1e-13; completed at tt, ss_cold, ss_hot and ff_cold -40 mV; stopped at ff_hot -40 mV (39.65 us) and ff_cold +40 mV (12.31 us) |
| chgtol 1e-15 | completed at ff_hot -40 mV (-38.750 mV), in about 40 min against 29 min at tt with 1e-14 |

## Fix

The configuration keeps reltol 1e-3 and trtol 30 and leaves chgtol at its default. In the 6 us run the stack nodes stay within -0.26 V and 0.98 V (DAC select) and 0.15 V and 1.22 V (latch gate), and the run takes 133 s against 120 s with chgtol 1e-13. chgtol 1e-15 gave the same excursions at tt for 46% more time, so it was not kept, although it, like method=trap, carried the ff_hot -40 mV conversion to the end. Carrying the fast-corner runs to the end within the CI budget is still open.

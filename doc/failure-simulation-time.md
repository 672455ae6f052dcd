# Transient run time of the whole macro

## What failed

The first whole-macro conversion at tt could not finish in a usable time. A 3 us run took 401 s: 13,075 time points at about 30 ms each, of which 80% was device evaluation. A 12 us run with reltol 1e-3 took 897 s for 24,210 accepted points, about 2,000 points a microsecond once the CCA chops. At that rate one 70 us conversion takes over an hour, and the ten conversion runs of the corners would not fit in CI.

## Cause

- The macro holds about 420 PSP devices, and each costs about 14 us per Newton iteration here, with three iterations a point. The 150 rhigh devices of the DC paths cost about 5 us each a point, so they matter little.
- The steps cluster at the clock edges. About 680 points fall in the 20 ns after each chop edge, where the CCA output steps by twice G·Vin and the choppers move the charge of the 4 pF input capacitors.
- Between edges the step was about 1 ns whatever TMAX was, held there by the charge truncation error of reltol 1e-4.

## Fix

The configuration's tolerances are now `reltol=1e-3 trtol=30 chgtol=1e-13 method=gear`. On the CCA offset deck at +40 mV (5.2 us, tt) they gave 3,102 time points against 13,132 with reltol 1e-4, and the demodulated output sampled before each ph1e fall moved by at most 8 uV in 398.7 mV (0.002%). reltol 2e-3 with trtol 50 saved only a further 17%.

The loosened absolute tolerances tried on the modulator alone (abstol 1e-10, vntol 1e-5 with TMAX 10 ns) stopped once with 'timestep too small' at a kit clock buffer, so abstol and vntol stay at their defaults and the decks keep TMAX at 2 to 5 ns.

## Revised

Two of these conclusions did not hold for the whole macro.

- The whole-macro decks never ran with trtol 30. Any XSPICE device (the sequencer's bridges and d_cosim) makes ngspice reduce trtol to 1 and print 'Reducing trtol to 1 for xspice 'A' devices', unless the variable xtrtol is set. The configuration now sets `xtrtol` to its trtol. In a 13 us conversion at tt this halved the time points (10,309 against 17,470) and cut rejected points from 3,701 to 346.
- chgtol 1e-13 let the stack nodes of kit cells drift past the rails and stopped the conversion, so chgtol is back at its default (doc/failure-conversion-timestep.md).

The simulation profile (doc/simulation-profile.md) has the effect of each change on the conversion.

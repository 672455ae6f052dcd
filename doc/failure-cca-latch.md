# CCA amplifier latched with its outputs at vdd

## What happened

The first folded-cascode stage had fold sources of 60 uA (later 40 uA) set by the bias, with the CMFB trimming only 10 uA on top. The closed-loop operating point came out with both outputs at vdd and both virtual grounds at vdd at tt and ss_cold, and at 0.80 V at ff_hot.

## Cause

The DC path ties the input common mode to the output common mode. Once the outputs rise, the PMOS input pair loses its gate drive and stops delivering current into the fold nodes. The fixed fold sources then pull more than the 30 uA top sources can supply, so the first-stage outputs collapse, the NMOS output devices turn off and the outputs stay at vdd. The CMFB could only remove its own small share, which was not enough to break the state.

## Fix

The fixed share of each fold source is now 25 uA, below the 30 uA top source, and the CMFB carries the rest (about 40 uA). With a starved input pair the CMFB turns its share off, the first-stage outputs rise, the outputs fall and the pair recovers. The DC operating point now converges to the 0.40 V state at every corner without a nodeset.

The power-down pull-downs on the outputs and the closed reset path still matter, because they make the input common mode approach 0.40 V from below after every wake-up.

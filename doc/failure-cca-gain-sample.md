# Gain drift of 1.3% from the sampling instant

## What happened

The first gain records (6 us after reset release) gave 10.184 at ss_cold against 10.056 at tt, a drift of +1.28%, while the output 20 ns before each ph1e fall differed by only 0.15% between the two corners.

## Cause

The gain was taken at the ph1e crossing of vdd/2. By then the bottom-plate switch of the sampling capacitor is already opening, and its charge kicks the CCA output by about 8 mV at ss_cold and 4 mV at tt for about a nanosecond. The sample caught that kick, not the settled output.

## Fix

The output is now sampled 1 ns before the ph1e crossing, which is the value Cs1 holds when its bottom plate opens. The same records then give 9.983 at ss_cold and 9.968 at tt, a drift of +0.15%. These records are far shorter than the 100 us the gain row needs, so this figure is not yet the row's result.

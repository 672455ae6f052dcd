# Loop testbench without an operating point

## What happened

With the differential probes (series sources at the amplifier gates) and the common-mode probe (series source at the CMFB gate) in one circuit, ngspice failed gmin and source stepping and fell back to a transient operating point. That point had not settled (virtual grounds near 0.8 V), and the loop results came out wrong without any error.

## Cause

Either probe alone converged at tt. Together they did not, which looks like a convergence weakness of the two high-gain loops with ideal series sources rather than a second circuit state.

## Fix

The testbench builds two copies of the loaded core, one with the differential probes and one with the common-mode probe. This converges at tt, ss_cold, ff_cold and ff_hot.

## Still open

The ss_hot operating point and the negative common-mode return ratio at low frequency both come from a positive common-mode loop through the input pair, described in the note on the common-mode latch.

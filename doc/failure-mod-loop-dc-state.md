# Integrator loop testbench without a DC state

## What failed

The first int1_loop and int2_loop decks broke the OTA loops with the Tian double injection and left the rest of the integrating-phase network as built. At tt, ss_cold, ff_cold and ff_hot they gave margins between 47 and 112 degrees. At ss_hot both benches stopped in the post script because the loop gain did not start above one. The differential loop gain at 10 kHz was 0.31 and the common-mode loop gain was 5e-4.

## Cause

The summing nodes of an SC integrator have no DC path. In the integrating phase they connect only to Ci, to the top plates of Cs and to the OTA gates. The operating point therefore picks an arbitrary charge on Ci. At ss_hot it settled with the OTA outputs at 0.50 V and 0.64 V, a 0.15 V differential offset that pushed one CMFB pair to the end of its range and took the OTA out of its high-gain region. In the product the loop never sits there, because the charge on Ci is set by the reset and by the signal.

## Fix

Each summing node is tied to vcmi through a 1 GH choke in the testbench. The choke fixes the operating point at the quiescent state of the integrator (inputs at vcmi, outputs at the CMFB level) and is an open circuit above 1 kHz, so the loop gain from 10 kHz up is unchanged. With it, every corner gives a loop gain above one at 10 kHz and a margin above the limit.

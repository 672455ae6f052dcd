# OTA input devices: length and gain

## What failed

The architecture put the OTA input devices at L = 10 um, where the kit thresholds are 0.20 V (NMOS) and 0.36 V (PMOS). At 100 uA per device that length needs W near 1.7 mm for moderate inversion, which is over 100 pF of gate on each summing node, against Ci1 of 2.5 pF. We then tried L = 0.5 um for both pairs. The stack fitted, but the first OTA had only 24 dB of DC gain at tt.

## Cause

We measured the gate voltage at a fixed drain current across length and corner (W = 100 um, drain at 0.6 V, NMOS source at 0.2 V).

| Device, current | Corner | L = 0.5 um | L = 1 um | L = 2 um |
|---|---|---|---|---|
| PMOS Vsg, 50 uA | ss_cold | 0.49 V | 0.52 V | 0.56 V |
| PMOS Vsg, 50 uA | ff_hot | 0.33 V | 0.36 V | 0.42 V |
| NMOS Vgs, 100 uA | ss_cold | 0.38 V | 0.37 V | 0.38 V |
| NMOS Vgs, 100 uA | ff_hot | 0.20 V | 0.22 V | 0.25 V |

In this range the PMOS gate voltage rises with length, so a long PMOS costs headroom instead of saving it. The NMOS gate voltage hardly moves with length. What keeps the stack inside 1.14 V at ss_cold is a wide device in moderate inversion (0.5 uA/um for the PMOS), not a long one. With 0.5 um NMOS inputs the gain was low because the NMOS output conductance was 113 uS against 22 uS for the PMOS.

## Fix

The PMOS pair stays at W = 200 um, L = 0.5 um. The NMOS pair is W = 100 um, L = 2 um, which keeps its Vgs and halves its output conductance. The OTA DC gain is now 30 to 35 dB over the corners. At ss_cold the PMOS tail keeps 0.15 V and the NMOS tail 0.13 V.

A behavioural model of the loop with the leakage of an SC integrator (pole at 1 - c/A) gives an SQNR in 10 kHz of 80.7 dB at A = 30, against 82.9 dB with ideal integrators, for a -10 dBFS input. The gain is therefore adequate for a first cut. We estimate that a cascode on the NMOS side would add about 10 dB, but it would leave under 0.1 V of swing per side at ff_hot.

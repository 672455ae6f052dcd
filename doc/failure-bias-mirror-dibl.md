# Bias sink mirror error from drain-induced barrier lowering

## What failed

The first core had plain NMOS mirror outputs, each a copy of M1 (8u/2u). The beta multiplier runs its NMOS devices in weak inversion, where vn is only about 0.32 V at tt. A sink loaded by a diode-connected PMOS sits near 0.59 V, so the output device had 0.27 V more drain voltage than M1. In weak inversion the drain current depends exponentially on the barrier, and at L = 2 um the sink delivered 11.4 uA against 10.2 uA in the reference branch (12% high at tt). The error moves with the user's PMOS threshold, so it also spreads over the corners.

## Fix

We added cascodes (Mc1, Mc2 and Moc1 to Moc3, 8u/1u) in a low-voltage cascode mirror. M1's gate is taken from the cascode drain, and one gate voltage vc, made by the diode Mb fed from a PMOS copy of the reference, sets the drain voltage of M1 and of every sink to the same value. M2 gets the same cascode, so both NMOS halves of the beta multiplier see equal drain voltages.

Mb was first drawn 1u/4u. That put vc so high that M1 sat at 0.26 V drain voltage at ff_hot, which left Mc1 with only 0.04 V across it, in triode, and the sinks 3.4% above the reference branch. With Mb at 2u/4u the M1 drain voltage is 0.10 V (ss_cold) to 0.20 V (ff_hot), Mc1 keeps 0.10 to 0.27 V, and the sinks match the reference branch within 1.6% at every corner.

## Result

| Corner | Sink current | M1 drain voltage |
|---|---|---|
| ss_cold | 6.7 uA | 0.09 V |
| ss_hot | 10.9 uA | 0.18 V |
| tt | 10.1 uA | 0.14 V |
| ff_cold | 8.9 uA | 0.11 V |
| ff_hot | 14.7 uA | 0.19 V |

The sink currents are taken into a diode-connected PMOS of 4u/1u. A sink stays within 1% of its current at 0.5 V from 0.35 V to 1.0 V on its output at ss_cold and ff_hot, an output resistance of about 4 MOhm.

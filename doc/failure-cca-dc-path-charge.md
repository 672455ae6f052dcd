# Common-mode shift from DC-path charge

## What failed

Each DC-path closure leaves a net charge on the virtual ground, and with no other DC path it settles the virtual-ground common mode away from the output's by that charge divided by the leak and the chop period. The limit is 10 mV. With the segment as built (2.75 um strip, 1u NMOS and 6u PMOS switch, driven by the buf_8 and inv_8 of cca_core) it is met at tt only:

| Corner | Leak | Charge per closure | Common-mode shift |
|---|---|---|---|
| tt | 6.125 nS | -0.035 fC | -7.3 mV |
| ss_cold | 5.833 nS | -0.657 fC | -144 mV |
| ss_hot | 5.756 nS | -0.482 fC | -107 mV |
| ff_cold | 6.385 nS | +0.236 fC | +47 mV |
| ff_hot | 6.884 nS | +0.490 fC | +91 mV |

Runs: the leak deck of cca_gain (`benches/cca_gain.py --no-gain --jobs 1` through `signoff sim` with a configuration that includes signoff/nanchop.toml) at each corner, schematic. cca_gain prints the same figures as charge_fc and cm_shift_mv.

## Cause

10 mV at 6 nS allows 0.047 fC a closure, about a fortieth of the channel charge of the 1u NMOS. The net charge is what the switch channels draw from one side when they turn on and return to the other when they turn off, and that split follows the edge rates and the skew between dc and dcb. The PMOS hardly conducts near 0.4 V, so its overlap charge was used to balance the NMOS channel at tt. The two move apart with the thresholds, and the sign flips between the ss and ff corners.

The split is very sensitive to the drive. At tt, delaying dcb by a buf_1 moved the charge from -0.035 fC to -0.76 fC, and loading dco with a second buf_8 and inv_8 moved it to -0.76 fC. A 0.5u NMOS with no PMOS gave +0.17 fC and 4.75 nS. Half-size dummy switches on both sides gave +0.46 to +0.72 fC at tt, ss_cold and ff_hot, and a short rhigh lead between the virtual ground and the first switch, which makes both sides of that switch alike, gave -0.86 to -1.11 fC at the same corners.

## Fix

Not found yet. The next steps are a drive whose dc and dcb edges cross at the same instant at every corner (both from the same number of stages, sized together) and then the balance of the switch halves, judged at all five corners at once.

The shift also slows the gain record. At ff_hot the gain still falls 0.015% between 8 and 100 us after release, so records of 30 us are needed (see "Length of the CCA gain record"), where tt and ss_cold hold at 8 us.

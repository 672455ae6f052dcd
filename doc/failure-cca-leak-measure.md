# DC-path leak read from switch charge

## What happened

The first cut read the leak from one decay: a 400 fF unit and the DC path, both equalised at 0.5 V by a reset, then the far end stepped to 0.4 V and the leak taken from the decay of the unit between 5 and 23 us. It read 6.74 nS at tt in the last CI run, 11.7 nS at tt under chgtol 1e-13, and 4.4 to 7.6 nS at the other corners, which no resistor corner explains.

We ran the same deck twice at tt with the unit and the far end 0.1 V above and below 0.4 V, on the first cut's segment (2.5 um strip, twelve 150.7 um devices, 8u NMOS and 16u PMOS switch). The difference of the two units did not decay at all. It grew, which reads as -0.95 nS. With a 1u and 2u switch the same pair read 0.2 to 0.35 nS.

## Cause

Two things, neither of them the path's conduction:

- Each closure leaves a charge on the unit that depends on its voltage. For the 8u NMOS this acts as a negative conductance of several nS, so the single decay read whatever the injection made of it, and it moved with chgtol and with the corner's thresholds.
- After the reset the five floating segments (about 0.55 pF each against the 400 fF unit) hold the unit's voltage. The unit then follows the slow mode of the whole chain, hundreds of microseconds long, not the conduction of six switched segments.

## Fix

The leak is now the steady conduction of the path between two held ends, the way the amplifier holds it between a virtual ground and an output. The leak deck of cca_gain runs two paths, their tops 0.1 V above and below a far end at 0.4 V, with the floating segments started at the levels of a steady pulsed chain. The deck starts the first switch, which faces a stiff node, at half the drop of the others; in a 150 us record it settles at about 2% of the swing (doc/failure-cca-dc-path-charge.md, The record is not in steady state). The currents are averaged over six dcp cycles (4.69 to 14.06 us):

- the leak is half the difference of the two top currents divided by 0.1 V, averaged with the same at the far ends, so that the injected charge cancels;
- the charge per closure is the mean of the two top currents times the chop period, and the common-mode shift is that charge divided by the leak and the period, which is what it does to an open virtual ground.

The top and far estimates still differ by about 1.3 nS at tt, because the chain is not exactly at its steady state, and their mean is reported.

The same deck, at tt, on variants of the segment:

| Strip | End devices | Switch (NMOS, PMOS) | Leak | Charge per closure |
|---|---|---|---|---|
| 2.5 um | none, twelve of 150.7 um | 8u, 16u | 6.3 to 7.9 nS, not settled | |
| 2.5 um | 20 and 60 um at each end | 1u, 2u | 4.95 nS | +0.29 fC |
| 2.5 um | 20 and 60 um at each end | 1u, 4u | 5.47 nS | +0.16 fC |
| 2.5 um | 20 and 60 um at each end | 1u, 6u | 5.69 nS | -0.01 fC |
| 3.0 um | 20 and 60 um at each end | 1u, 4u | 6.32 nS | +0.14 fC |
| 2.75 um | 20 and 60 um at each end | 1u, 6u | 6.12 nS | -0.035 fC |
| 2.75 um | 20 and 60 um at each end | 0.5u, 3u | 5.59 nS | +0.06 fC |

The segment is now a 2.75 um strip of sixteen devices (20, 60, twelve of 152.4, 60 and 20 um, 1 MOhm) with a 1u NMOS and 6u PMOS switch. From rest, one closure of the 1u and 2u switch on a 2.5 um strip moved 30 fF of charge for each volt across it at tt, close to the 35 fF that diffusion gives in 2 ns, so a 1u switch does not limit the leak. The 0.5u switch lost 16% of the leak at ss_cold and was not kept.

The segment as built, from the same deck at every corner:

| Corner | Leak | From tt |
|---|---|---|
| tt | 6.125 nS | |
| ss_cold | 5.833 nS | -0.292 nS |
| ss_hot | 5.756 nS | -0.369 nS |
| ff_cold | 6.385 nS | +0.260 nS |
| ff_hot | 6.884 nS | +0.758 nS |

The charge that the switches leave is still far too large away from tt, see "Common-mode shift from DC-path charge".

Runs: `benches/cca_gain.py --no-gain --jobs 1` through `signoff sim` with a configuration that includes signoff/nanchop.toml, at each corner, schematic. The variants were the same circuit with the segment cell edited.

# First integrator leaks through OTA1's swapped gate-drain capacitance

## What failed

The first integrator loses 12 to 15% of its state in every sample. The OTA's own DC gain (30 to 35 dB) accounts for about 0.5%. A short INT1 bench (below) fits every step of INT1's differential output to

    dx1 = c1 u - c1 Vr b - leak x1 + offset

and gives these figures, from the schematic:

| Corner | c1 (0.2 drawn) | leak per sample | signal-to-DAC ratio / 0.5 |
|---|---|---|---|
| tt | 0.184 | 12.5% | 1.00002 |
| ff_hot | 0.181 | 14.6% | 0.99976 |

The ratio of the charge from the CCA sample to the charge from the DAC is right within 0.03%, so the leak does not move the conversion gain directly. It moves the first zero of the noise transfer function from z = 1 to about z = 0.86, so more quantization noise reaches the sinc2 decoder. With this leak the modulator misses the in-band noise row (at most 12 uVrms in 10 kHz).

## Cause

OTA1 sits between an input and an output chopper that swap every sample. Its input devices are wide (PMOS 200/0.5 um, NMOS 100/2 um), and each gate-drain capacitance joins an input node to the opposite output node. Between swaps that capacitance lies across one Ci1 and holds that side's charge. After a swap it lies across the other Ci1, so a charge near Cgd times x1 moves from one integrating capacitor to the other. This is a switched-capacitor resistor across Ci1, and it leaks the state in the same way in every sample.

Cross-coupled capacitors from each OTA input to its own-sign output (aip to op, ain to on) carry the opposite charge. In the ff_hot bench, 60 fF cut the leak to 10.2% and 120 fF to 5.5%, so the swapped capacitance is about 190 fF per side. The signal-to-DAC ratio stayed within 0.02% of its ideal value in both runs.

## Bench

The INT1 bench runs INT1 and INT2 from spice/integrator.spice with the modulator's gating cells and DAC select, the conversion deck's exact clock times, a 0.4 V differential CCA stand-in through 5 kOhm, the reference through 20 Ohm, 10 uA ideal bias currents and a forced bit pattern (three cycles high, one low, which holds x1 within ±0.16 V). It runs 9 us, about 40 s at ff_hot. The fit uses the 18 samples after 1.5 us and leaves residuals of 0.004 to 0.04 mV.

## Fix

Each OTA input now has a 168 fF MIM capacitor to its own-sign output (aip to op, ain to on, 10.6 by 10.6 um, spice/integrator.spice), inside the choppers. At each swap it carries a charge opposite to that of the input devices' gate-drain capacitance, so the two cancel except for their spread over the corners. MIM and overlap capacitance do not track, and the fast corner has both the largest gate-drain capacitance and the bcs MIM, so the residual is largest there.

We sized the capacitor from two widths at the two ends of the spread (int1_charge by `signoff sim`, schematic modulator):

| Neutralizing capacitor | ss_cold | ff_hot |
|---|---|---|
| none | 10.9% | 14.9% |
| 150 fF (10 um) | -0.3% | 4.3% |
| 181 fF (11 um) | -2.8% | 1.9% |

With the adopted 168 fF, at every corner (int1_charge and int1_loop by `signoff sim`, schematic modulator):

| Corner | Leak per sample | Sample-to-DAC ratio | int1 dm margin | int1 cm margin |
|---|---|---|---|---|
| tt | 0.17% | 1.0003 | 80.45 deg | 65.78 deg |
| ss_cold | -1.76% | 1.0003 | 72.47 deg | 73.33 deg |
| ss_hot | -1.40% | 1.0003 | 77.99 deg | 74.63 deg |
| ff_cold | 2.25% | 1.0006 | 81.46 deg | 61.18 deg |
| ff_hot | 2.90% | 1.0006 | 82.22 deg | 62.29 deg |

A negative leak is a small gain above one in INT1, which the loop around it holds. The model alone, from the tt parameters of its first run with only the leak changed, gives 7.7 to 8.6 uV in the band for leaks between -4% and +2% at a 1 mV input, 10.4 uV at +4%, and 8.3 uV at +2% and 15.6 uV at +4% at a 0.2 mV input (`benches/model.py --model-only`). int1_loop's copy of the circuit has the same two capacitors.

## Status

Mended as above. The model figures at each corner on the neutralized circuit are in doc/model.md.

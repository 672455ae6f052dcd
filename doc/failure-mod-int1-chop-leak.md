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

## Status

Not mended yet, so the in-band noise row is missed by the built modulator. The real-number model carries the leak as the int1_charge fit gives it at each corner (10.9 to 14.9% at the five corners, doc/model.md), and it puts the in-band noise at 24.7 to 43.7 uV against the row's 12 uV, at a 1 mV input. With the leak set to zero and every other parameter of the tt run kept, the model gives 7.8 uV. Neutralizing capacitors change OTA1's loop (int1_loop) and must track the overlap and junction capacitance over the corners, so they need the INT1 loop margins at every corner and the whole conversion at every corner before they are adopted.

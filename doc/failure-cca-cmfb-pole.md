# CMFB loop margin of 10 degrees

## What happened

After the fold sources were made long (L = 3 um) to cut their noise, the common-mode loop showed 10 degrees of phase margin at 16 MHz at tt.

## Cause

The CMFB drives the fold sources through a diode-connected NMOS carrying 5 uA. The long fold devices put about 0.5 pF on that node, so its pole fell to about 13 MHz, below the common-mode crossover.

## Fix

The CMFB pair now has two 20 uA tails with a 20k rppd between the sources, and the mirror diode carries 20 uA into a 1:2.25 ratio. The higher diode current moves the mirror pole out by about three times, and the degeneration brings the crossover down to 8 to 12 MHz. The margin is now 52 to 63 degrees over the corners that converge (see the loop results in the CCA notes). The cost is 30 uA of supply and a common-mode spread of about +-20 mV around 0.40 V.

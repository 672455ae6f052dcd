# DC-path leak fell as the segments got wider

## What happened

A first estimate treated each closure as charge diffusing into a semi-infinite RC line, which predicts a leak growing with the square root of the segment capacitance. That called for segments near 7 um wide. The simulated leak at tt went the other way:

| Segment width | Leak at tt |
|---|---|
| 2.0 um | 7.9 nS |
| 3.0 um | 5.5 nS |
| 4.0 um | 3.5 nS |
| 7.0 um | 0.97 nS |
| 8.0 um | 0.63 nS |

## Cause

The leak is measured as the decay of a 400 fF node through the pulsed path after a reset has equalised every segment. A wide segment holds far more charge than Cfb, so the chain drains itself through the same 2 ns closures and the Cfb node follows the slow chain rather than a 6 MOhm resistor.

The segment switch matters as well. With 2.5 um segments, a 4 um NMOS and 8 um PMOS switch gave 3.0 nS at tt, and an 8 um and 16 um switch gave 6.6 nS.

## Fix

The segments are 2.5 um wide (twelve rhigh devices of 150.7 um, about 1 MOhm a segment) with the 8 um and 16 um switch. The decay run gives:

| Corner | Leak |
|---|---|
| tt | 6.6 nS |
| ss_cold | 6.1 nS |
| ff_hot | 7.5 nS |

The gain testbench measures the leak at every corner with the same decay run.

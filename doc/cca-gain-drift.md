# CCA gain drift by corner

cca_gain runs 30 us records at ±40 mV after the reset opens, at the corner and at tt, and reads the leak of the DC path from its own deck. Every figure here comes from the schematic, with `signoff sim signoff/nanchop.toml cca_gain --corner CORNER`.

| Corner | Gain | drift_pct | Leak | From tt | Charge per closure | Common-mode shift | Wall time | CPU time |
|---|---|---|---|---|---|---|---|---|
| tt | 9.970176 | 0 | 6.125 nS | | -0.035 fC | -7.3 mV | 6.1 min | 11.4 min |
| ss_cold | 9.983800 | +0.1366 | 5.833 nS | -0.292 nS | -0.657 fC | -144 mV | 13.2 min | 22.9 min |
| ss_hot | 9.950017 | -0.2022 | 5.756 nS | -0.369 nS | -0.482 fC | -107 mV | 10.6 min | 20.9 min |
| ff_cold | 9.981224 | +0.1108 | 6.385 nS | +0.260 nS | +0.236 fC | +47 mV | 10.6 min | 21.0 min |
| ff_hot | 9.732838 | -2.3805 | 6.884 nS | +0.758 nS | +0.490 fC | +91 mV | 11.6 min | 22.8 min |

The runs shared the machine with other simulations, two ngspice at a time.

## Share of the DC path

We ran 12 us records with the DC path held open after release (`benches/cca_gain.py --record-us 12 --corner-only --no-leak --jobs 1 --dc-path-open`) and compared them with the 12 us window of the records above:

| Corner | DC path pulsed | DC path open | Difference |
|---|---|---|---|
| tt | 9.970249 | 9.970379 | -0.0013% |
| ff_hot | 9.733446 | 9.734844 | -0.0144% |

The DC path's droop and closures therefore account for -0.013% of the drift at ff_hot. That is far less than the -0.037% that a continuous 0.76 nS rise in leak would give, because between closures the floating segments stay near the virtual ground's level and see little of the output swing. The rest of the -2.38% at ff_hot comes from the amplifier's open-loop gain, which falls at ff_hot. The input chopper and the reset switch were not separated.

The DC-path charge also makes the gain creep during the record at ff_hot (see "Length of the CCA gain record"), which is why the record is 30 us long and the bench costs about 23 CPU minutes a run instead of the 12 aimed at.

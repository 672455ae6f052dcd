# Integrator loop benches on ngspice's transient fallback

## What happened

int1_loop and int2_loop reached their operating point only through ngspice's transient fallback, at every corner: Newton reported a singular matrix at the internal node of a summing capacitor (`xcsumn.1`), and dynamic gmin stepping, true gmin stepping and source stepping all failed. The point that the fallback found was not the DC point of the bench. The 1 GH chokes that should hold the summing nodes at vcmi are open in a transient, so the fallback kept the integrator's held charge, and at tt it left OTA1's outputs 147 mV apart (0.501 and 0.648 V) where the DC point has them equal (0.576 V). The margins were measured there.

## Cause

The far plates of the summing capacitors (ssp, ssn) connect only to capacitors, because the summing switches are open in ph2, so the DC matrix has no path to them.

## Fix

- 100 MOhm from each far plate to vss gives the DC matrix its path. It is 2,500 times the impedance of the 200 fF beside it at 20 MHz, below every crossover.
- Both benches run through benches/settled.py like the CCA small-signal benches: a 400 us transient from uic, with the bias enabled 20 ns in, gives a `.nodeset` on every node. 10 MOhm beside each choke brings the summing nodes to vcmi in that transient (about 35 us at INT1), and at the loops' crossovers (34 to 187 MHz) it is over a thousand times the impedance of Ci.
- `--no-fallback` makes settled.py fail when the deck's log shows the transient fallback. signoff reads only the command's output, so it cannot note the fallback of a command bench itself.
- The op-against-transient check watches gp, gn, vcmi, vcmo, cmx, cmy and ib. It leaves out the OTA outputs, because the integrator's differential charge is whatever the transient leaves, and only the chokes fix it in the operating point.
- The ac plots are named from `$curplot`, because settled.py runs an operating point of its own first and ngspice numbers the ac plots after it.

## Figures

Schematic, `signoff sim signoff/nanchop.toml BENCH --corner C`, 5 to 8 s a run. Before: the transient fallback at every corner. After: no fallback in any deck log.

| Bench | Corner | dm margin, before / after (deg) | cm margin, before / after (deg) | OTA current, before / after (uA) | op_tran_max_mv |
|---|---|---|---|---|---|
| int1_loop | tt | 83.90 / 83.75 | 71.88 / 65.47 | 287.85 / 289.55 | 1.60 |
| int1_loop | ss_cold | 78.53 / 78.25 | 90.51 / 73.35 | 178.04 / 178.53 | 1.55 |
| int1_loop | ss_hot | 81.84 / 81.77 | 79.99 / 74.39 | 297.96 / 300.13 | 4.37 |
| int1_loop | ff_cold | 84.76 / 84.52 | 72.03 / 60.80 | 268.06 / 270.34 | 2.23 |
| int1_loop | ff_hot | 85.84 / 85.07 | 64.55 / 61.86 | 436.45 / 442.56 | 5.26 |
| int2_loop | tt | 103.07 / 103.49 | 50.91 / 52.19 | 166.22 / 169.67 | 0.31 |
| int2_loop | ss_cold | 100.97 / 99.10 | 54.75 / 55.30 | 104.83 / 105.39 | 0.08 |
| int2_loop | ss_hot | 101.78 / 101.88 | 55.47 / 55.23 | 173.54 / 177.28 | 0.55 |
| int2_loop | ff_cold | 105.28 / 105.44 | 48.19 / 49.70 | 153.61 / 157.50 | 0.66 |
| int2_loop | ff_hot | 112.43 / 106.66 | 49.13 / 49.99 | 250.64 / 259.28 | 1.16 |

INT1's common-mode margin fell by 3 to 17 degrees at the DC point, and its least is now 60.8 degrees at ff_cold against the 45 degree row. INT2's least common-mode margin is 49.7 degrees at ff_cold.

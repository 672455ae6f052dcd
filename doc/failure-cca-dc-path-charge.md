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

The switch drive was not rebalanced. Every CCA bench now starts from the steady common mode that the charge sets, so the margins are judged where the product runs:

- benches/steady_cm.py runs the leak deck at the bench's corner, with tolerances of its own (see "Accuracy of the charge figure"), and measures the resistance of the closed DC path by an operating point.
- cca_ac, cca_noise, cca_loop and cca_dc (benches/settled.py with `--steady-cm`) hold the DC path closed, so a current of shift / R into each virtual ground sets the shift. cca_dc, which has no DC path, moves its inputs' common mode by the shift.
- cca_gain pulls the virtual grounds to the shift from the amplifier outputs' common mode while the reset holds them, through 20 kOhm of a bench source that ends with the reset. A fixed current through the reset path did not serve, because that path's time constant (1.7 us at ss_cold) is as long as the bench's reset. Each record prints the common-mode offset it had after release and at its end (`gain_*_release_shift_mv`, `gain_*_end_shift_mv`). In an 8 us record at ss_cold (schematic) the offset after release was -120.3 mV at +40 mV and -152.8 mV at -40 mV, against the -144.1 mV asked. The input's own common mode, half the shunt voltage, reaches the virtual grounds through Cin when the input chopper leaves its reset, which splits the two by 32 mV, and the steady state removes that only over the 0.8 ms common-mode time constant.

cca_rails does the same as the small-signal benches. cca_settle and the conversion start from power-down, as the product wakes, so they begin from the output common mode by design. cca_offset runs at tt alone, where the shift is -7.3 mV, inside the 10 mV that the plan accepts.

The small-signal benches from the steady common mode, against the same benches started from the output common mode (`signoff sim` of signoff/nanchop.toml and of a scratch configuration without `--steady-cm`, schematic core):

| Bench | ss_cold, steady (shift -144.1 mV) | ss_cold, from the output's | ff_hot, steady (shift +91.0 mV) | ff_hot, from the output's |
|---|---|---|---|---|
| cca_ac | 9.21 MHz | 9.13 MHz | 13.40 MHz | 13.45 MHz |
| cca_noise | 17.31 nV/rtHz | 17.34 nV/rtHz | 21.97 nV/rtHz | 21.95 nV/rtHz |
| cca_loop, dm | 95.8 deg | 95.8 deg | 93.8 deg | 93.7 deg |
| cca_loop, cm | 60.7 deg | 60.5 deg | 48.5 deg | 48.6 deg |
| cca_dc, A0 | 102.2 dB | 102.3 dB | 96.4 dB | 96.4 dB |
| cca_dc, saturation margin | 33.4 mV | 40.2 mV | -2.5 mV | -7.2 mV |

The virtual grounds settled 143.2 mV below the outputs at ss_cold and 91.8 mV above them at ff_hot, against the 144.1 and 91.0 mV asked. No row moves by more than 0.1 MHz or 0.2 deg, so the shift costs no stability or bandwidth. The saturation margin of the output NMOS falls by 6.8 mV at ss_cold and rises by 4.7 mV at ff_hot. The shift itself stays larger than the 10 mV that the plan aimed at, which the plan allows where every CCA bench starts from the steady common mode, as they now do.

The shift also slows the gain record. At ff_hot the gain still falls 0.015% between 8 and 100 us after release, so records of 30 us are needed (see "Length of the CCA gain record"), where tt and ss_cold hold at 8 us.

## Accuracy of the charge figure

The charge per closure is the small difference of what the switch channels take from one side and give back to the other, and the leak deck reads it poorly at the configuration's tolerances (reltol 1e-3, trtol 30, chgtol at its default of 1e-14 C, which is thirty times the charge being measured). We ran the tt leak deck of the clean-clone CI run of bc1d545 again by hand with other options (ngspice on the deck and netlist that signoff wrote, schematic DC path):

| Clocks | Options | Leak | Charge per closure | Shift |
|---|---|---|---|---|
| decimal times (before) | reltol 1e-3, trtol 30 | 6.125 nS | -0.035 fC | -7.3 mV |
| exact times | reltol 1e-3, trtol 30 | 6.118 nS | -0.112 fC | -23.5 mV |
| exact times | reltol 1e-3, trtol 30, chgtol 1e-17 | 6.089 nS | -0.409 fC | -85.9 mV |
| exact times | reltol 1e-4, trtol 7 | 6.497 nS | -0.316 fC | -62.3 mV |
| exact times | reltol 1e-4, trtol 7, chgtol 1e-17 | 6.543 nS | -0.345 fC | -67.5 mV |
| exact times | reltol 1e-5, trtol 7 | 6.537 nS | -0.336 fC | -65.8 mV |
| exact times | reltol 1e-5, trtol 7, chgtol 1e-17 | 6.552 nS | -0.350 fC | -68.3 mV |

The figures converge near -0.35 fC, a shift of -68 mV and a leak of 6.55 nS at tt, so the configuration's tolerances read the charge about three times low and the leak 7% low.

### Leak deck with its own tolerances

The leak deck now sets reltol 1e-4, trtol 7 and chgtol 1e-17 for itself, and the configuration's options are unchanged. It makes only the DC-path clock (dcp, from the same two pulse sources and or2_2 as the bench clocks), because the edges of chop, ph1, ph1e, ph2 and ph2d took more than half the time points and drive nothing in the deck. At the configuration's tolerances the deck with dcp alone gives the same figures as the deck with every clock, to the last digit printed, at 48% of the points and a third of the CPU time. That saving pays for the tighter tolerances.

Every run below is ngspice alone on the leak deck of benches/steady_cm.py and the netlist that `signoff sim` wrote for cca_ac (schematic DC path), two runs at a time on a shared machine. Points are the rows of the record and CPU seconds are ngspice's user and system time.

| Deck | Corner | Leak | Charge per closure | Shift | Points | CPU s |
|---|---|---|---|---|---|---|
| every clock, configuration's tolerances (before) | tt | 6.118 nS | -0.112 fC | -23.5 mV | 7,296 | 36.4 |
| every clock, configuration's tolerances (before) | ss_cold | 5.764 nS | -0.676 fC | -150.0 mV | 7,278 | 37.2 |
| every clock, configuration's tolerances (before) | ff_hot | 6.891 nS | +0.122 fC | +22.6 mV | 7,242 | 30.4 |
| every clock, reltol 1e-5, trtol 7, chgtol 1e-17 (reference) | tt | 6.552 nS | -0.350 fC | -68.3 mV | not recorded | not recorded |
| every clock, reltol 1e-5, trtol 7, chgtol 1e-17 (reference) | ss_cold | 6.485 nS | -0.430 fC | -85.0 mV | 78,135 | 433 |
| every clock, reltol 1e-5, trtol 7, chgtol 1e-17 (reference) | ff_hot | 7.244 nS | -0.240 fC | -42.5 mV | 75,736 | 414 |
| 1: dcp alone, configuration's tolerances | tt | 6.117 nS | -0.112 fC | -23.5 mV | 3,476 | 12.6 |
| 1: dcp alone, configuration's tolerances | ss_cold | 5.763 nS | -0.676 fC | -150.0 mV | 3,476 | 13.5 |
| 1: the same, charge integrated in the deck | tt | 6.406 nS | -0.297 fC | -59.4 mV | 3,476 | 12.6 |
| 1: the same, charge integrated in the deck | ss_cold | 5.887 nS | -0.811 fC | -176.4 mV | 3,476 | 13.5 |
| 2: dcp alone, reltol 1e-4, trtol 7, chgtol 1e-17 (kept) | tt | 6.543 nS | -0.345 fC | -67.5 mV | 10,505 | 48.8 |
| 2: dcp alone, reltol 1e-4, trtol 7, chgtol 1e-17 (kept) | ss_cold | 6.463 nS | -0.426 fC | -84.3 mV | 10,538 | 47.2 |
| 2: dcp alone, reltol 1e-4, trtol 7, chgtol 1e-17 (kept) | ff_hot | 7.236 nS | -0.235 fC | -41.5 mV | 10,408 | 40.9 |
| 2: the same, charge integrated in the deck | tt | 6.556 nS | -0.351 fC | -68.5 mV | 10,505 | 48.8 |
| 2: the same, charge integrated in the deck | ss_cold | 6.487 nS | -0.431 fC | -85.1 mV | 10,538 | 47.2 |
| 2: the same, charge integrated in the deck | ff_hot | 7.248 nS | -0.243 fC | -42.9 mV | 10,408 | 40.9 |

The tt reference is the last run of the table above and was not repeated. The kept deck reads the leak within 0.4% and the charge within 2.3% of the reference at all three corners, at 1.27 to 1.35 times the CPU time of the deck before and about a seventh of the reference's points. The figure before had the wrong sign at ff_hot (+22.6 against -42.5 mV) and was 76% too large at ss_cold. ss_hot and ff_cold were not run with the kept deck or the reference.

The integrated charge came from a current-controlled current source of gain 1e-3 on each held source into 1 aF (with 1e15 Ohm to ground for the operating point, whose current was added back), so that its voltage is the source's charge in femtocoulombs, integrated by ngspice's own method. The record's trapezoidal mean of the sampled currents does not conserve the charge that the gear method moves at the switch edges, and at the configuration's tolerances the two reads differed by a factor of 2.7 at tt. At the kept tolerances they agree within 3.3%, so the deck keeps the plain current read, and the remaining error is the simulation's, not the read's.

### The record is not in steady state

The charge per closure and the top leak drift through the whole record at every corner and at every tolerance, the reference's included. In the reference at ss_cold the charge per closure falls from -0.53 fC in the first dcp cycle of the window to -0.35 fC in its last, and the leak read at the tops from 9.16 to 7.84 nS, while the leak read at the far ends holds at 4.52 to 4.55 nS. A held chain in steady state carries the same mean current at both ends, so the floating segments are still moving from their initial levels. The figures that the benches start from are the mean over the window of the record as built, and the reference confirms only that this mean is now read right.

The kept deck was run for 150 us instead of 14.1 us at tt, ss_cold and ff_hot (about 111,000 points and 456 to 493 CPU s each). The charge balance of the path tells how far a record is from steady state. In steady state the gate, bulk and substrate currents of the path average to their leakage, so where that leakage is small the charge per closure read at the far ends must be the opposite of the charge read at the tops, and their sum zero. Figures of single dcp cycles:

| Corner | Cycle ending at | Top leak | Far leak | Charge at the tops | Charge at the far ends | Sum | Shift |
|---|---|---|---|---|---|---|---|
| tt | 6.25 us | 8.33 nS | 5.30 nS | -0.448 fC | -0.040 fC | -0.488 fC | -84.1 mV |
| tt | 14.06 us | 7.29 nS | 5.31 nS | -0.266 fC | -0.039 fC | -0.305 fC | -53.9 mV |
| tt | 51.56 us | 6.29 nS | 5.42 nS | -0.092 fC | -0.022 fC | -0.114 fC | -20.2 mV |
| tt | 101.56 us | 6.02 nS | 5.60 nS | -0.046 fC | +0.009 fC | -0.038 fC | -10.2 mV |
| tt | 150.00 us | 5.92 nS | 5.68 nS | -0.029 fC | +0.025 fC | -0.004 fC | -6.3 mV |
| ss_cold | 14.06 us | 7.80 nS | 4.52 nS | -0.345 fC | -0.038 fC | -0.384 fC | -71.8 mV |
| ss_cold | 51.56 us | 6.18 nS | 4.65 nS | -0.142 fC | -0.028 fC | -0.169 fC | -33.5 mV |
| ss_cold | 101.56 us | 5.71 nS | 4.90 nS | -0.086 fC | +0.001 fC | -0.085 fC | -20.7 mV |
| ss_cold | 150.00 us | 5.51 nS | 5.08 nS | -0.064 fC | +0.021 fC | -0.043 fC | -15.4 mV |
| ff_hot | 14.06 us | 7.80 nS | 6.33 nS | -0.144 fC | +0.033 fC | -0.112 fC | -26.1 mV |
| ff_hot | 51.56 us | 7.22 nS | 6.39 nS | +0.073 fC | +0.113 fC | +0.186 fC | +13.7 mV |
| ff_hot | 101.56 us | 7.09 nS | 6.49 nS | +0.149 fC | +0.178 fC | +0.327 fC | +28.1 mV |
| ff_hot | 150.00 us | 7.04 nS | 6.53 nS | +0.176 fC | +0.204 fC | +0.380 fC | +33.2 mV |

Over the window of the deck (4.69 to 14.06 us) the sum is -0.385 fC at tt, -0.469 fC at ss_cold and -0.218 fC at ff_hot (reference), as large as the charge read at the tops, so most of that charge goes into the floating segments and not through the path. By 150 us the tt record is close to steady state and ss_cold is not yet there. The floating segments then sit well away from the levels that the deck starts them at. Between the two paths the first switch drops only 2% of the swing, not half a segment's drop, and the mean of the two paths' segments sits 3 to 16 mV (tt) or 3 to 21 mV (ss_cold) above 0.4 V, the offset that the switches' own injection sets. The segments relax to those levels over the chain's slowest mode, which is tens of microseconds long.

At ff_hot the charge changes sign, and the sum grows to +0.38 fC a closure, a mean current of 0.49 nA a path into the held sources, because the path leaks at 85 C. An operating point of one path with its switches open and both ends at 0.41 V sends 77 pA into each held end at ff_hot (142 pA from vdd through the PMOS wells and 55 pA from the dcb line, less 41 pA into the dc line), against 2.4 pA at tt and 0.3 pA at ss_cold. That is a third of the current in the record, and the rest was not traced.

Started from the levels reached at 150 us, the kept 14.1 us deck stays put and reads the following:

| Initial levels | Corner | Leak | Charge per closure | Shift | Sum over the window |
|---|---|---|---|---|---|
| 150 us record at tt | tt | 5.823 nS | -0.027 fC | -5.9 mV | +0.000 fC |
| 150 us record at ss_cold | ss_cold | 5.317 nS | -0.061 fC | -14.7 mV | -0.038 fC |
| 150 us record at ff_hot | ff_hot | 6.804 nS | +0.179 fC | +33.7 mV | +0.387 fC |
| 150 us record at tt | ss_cold | 5.861 nS | -0.141 fC | -30.8 mV | -0.123 fC |

The steady shift is therefore about -6 mV at tt, at most about -15 mV at ss_cold, where it is still falling, and at least +34 mV at ff_hot, where it is still rising, against the -67.5, -84.3 and -41.5 mV that the deck's window gives. At ff_hot it has the opposite sign, and it comes from the path's leakage more than from the switches' charge. Levels taken from one corner do not serve another. The shifts that the CCA benches now start from are the right reading of the deck as built, and the reference confirms only that, but they are not the product's steady shift. A 150 us record costs about ten times the present deck at every corner. Starting each corner from its steady levels needs those levels found cheaply.

We tried shooting at tt, outside the benches: six runs of one dcp cycle each, from the deck's levels and with each segment of both paths raised by 20 mV in turn, gave the one-cycle map of the ten segment levels, and its fixed point was taken as the initial levels (38 CPU s for the six runs). The map's slowest mode keeps 0.976 of its error each cycle. From those levels the 14.1 us deck read a flat charge of -0.016 fC a closure, a leak of 5.859 nS and a shift of -3.4 mV (10,530 points, 49.7 CPU s), but its top and far leaks were still 6.53 and 5.19 nS and the sum of the two ends +0.021 fC. A second shot from that fixed point returned the same levels. The fixed point of segments started at uniform levels is therefore not the steady state, because the profile along each strip and the last segment, which is tied to the far end, are left out of the map. Shooting on the whole state was not tried.

We also tried to read the steady shift from a shorter record by fitting one slow mode, shift(t) = S + A exp(-t/tau), to the shift of every dcp cycle of the 150 us records, cut at 30 to 150 us (a least-squares fit over a grid of tau, Python on the records above):

| Corner | Record cut at | 30 us | 50 us | 75 us | 100 us | 150 us | Last cycle of the 150 us record |
|---|---|---|---|---|---|---|---|
| tt | fitted S | -24.5 mV | -19.5 mV | -15.5 mV | -12.4 mV | -8.9 mV | -6.3 mV |
| ss_cold | fitted S | -34.9 mV | -29.8 mV | -25.6 mV | -22.1 mV | -17.7 mV | -15.4 mV |
| ff_hot | fitted S | +6.0 mV | +14.6 mV | +21.1 mV | +26.0 mV | +30.9 mV | +33.2 mV |

The fitted time constant grows with the record (11 to 28 us), and the fitted end value trails the record's own last cycle at every cut, so the relaxation has more than one slow mode and a short record cannot be extrapolated to its steady state. With the 150 us records, the shooting on the segment levels and this fit, three ways to the steady shift are recorded, and none is cheap enough for every CCA bench at every corner in CI. This stays open (signoff/pending, dc_path_charge_accuracy), with the 150 us records' figures as the best reading.

### CCA benches from the new common mode

cca_ac and cca_loop were run before and after the change with `signoff sim signoff/nanchop.toml BENCH --corner CORNER` (merged extracted core, schematic DC path):

| Figure | ss_cold, before (-150.0 mV) | ss_cold, now (-84.3 mV) | ff_hot, before (+22.6 mV) | ff_hot, now (-41.5 mV) |
|---|---|---|---|---|
| cca_ac, f3db | 9.012 MHz | 8.988 MHz | 13.098 MHz | 13.119 MHz |
| cca_loop, dm margin | 93.42 deg | 93.46 deg | 91.29 deg | 91.26 deg |
| cca_loop, dm unity gain | 9.373 MHz | 9.354 MHz | 13.166 MHz | 13.179 MHz |
| cca_loop, cm margin | 62.46 deg | 62.39 deg | 50.00 deg | 50.07 deg |
| cca_loop, cm unity gain | 12.697 MHz | 12.689 MHz | 15.494 MHz | 15.500 MHz |
| cca_loop, dm margin in reset | 87.24 deg | 87.24 deg | 79.51 deg | 79.51 deg |
| cca_loop, cm margin in reset | 62.47 deg | 62.47 deg | 50.31 deg | 50.31 deg |

No figure moves by more than 0.03 MHz or 0.07 deg. The virtual grounds of cca_ac settled at 0.3000 V against outputs at 0.3841 V at ss_cold, and at 0.3738 V against 0.4132 V at ff_hot.

The leak deck now takes 44 to 51 s of wall time at ss_cold inside a bench, against 31 to 60 s before on the same machine under changing load, and 47 against 37 CPU s when run alone. Each CCA bench run once at ss_cold with the kept deck (`signoff sim`, wall time of its run folder, the machine shared with other runs at a load of 6 to 9):

| Bench | Minutes | Leak runs | Figure |
|---|---|---|---|
| cca_gain | 7.1 | 2 (corner and tt), 1.6 min | drift 0.0228% |
| cca_ac | 1.2 | 1 | 8.988 MHz |
| cca_noise | 1.1 | 1 | 17.837 nV/rtHz |
| cca_loop | 3.1 | 1 | 93.46 and 62.39 deg |
| cca_dc | 0.9 | 1 | A0 102.24 dB, saturation margin 35.8 mV |
| cca_rails | 1.5 | 1 | return error 0.214 mV |

cca_loop took 1.7 minutes before. Its own deck, not the leak run, makes the difference: from the new steady state its operating points needed dynamic gmin stepping five times (none before), and the deck took 106 s against 37 s. In cca_gain the records released at -66.1 mV (+40 mV input) and -96.2 mV (-40 mV input) against the -84.3 mV asked.

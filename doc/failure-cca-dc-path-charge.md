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

- benches/steady_cm.py runs the leak deck at the bench's corner and measures the resistance of the closed DC path by an operating point.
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

The figures converge near -0.35 fC, a shift of -68 mV and a leak of 6.55 nS at tt, so the configuration's tolerances read the charge about three times low and the leak 7% low. The steady shifts that the CCA benches start from are therefore low by a similar factor at every corner, and the CI figures (-23.5 mV at tt, -150 mV at ss_cold, -208 mV at ss_hot, +16 mV at ff_cold, +23 mV at ff_hot) are not the product's. Between no shift and shifts of -144 and +91 mV (the table of small-signal benches above) the margins moved by 0.2 deg at most, so they are not sensitive to the shift over that range, but the other corners were not run at the tighter options. The leak deck at reltol 1e-4, trtol 7 and chgtol 1e-17 writes about five times the points (37,750 rows against 7,296), which CI cannot take in every bench that starts from the steady common mode, so this stays open (signoff/pending, dc_path_charge_accuracy).

# CCA open-loop gain and headroom below the review's budget

## What happened

The DC bench (cca_dc) holds the amplifier alone in DC feedback, inputs tied to the crossed outputs as through the DC path, and reads the open-loop gain as 1/(1 + A0) from a 1 Hz AC point. It then sweeps the differential output to ±0.5 V (0.40 ± 0.25 V a side) and reads Vds minus Vdsat (PSP's `vdss`) of every signal-path device. The first-cut amplifier missed both figures of the review at every corner:

| Corner | a0_db | sat_margin_mv | Device | Output CM (V) |
|---|---|---|---|---|
| tt | 75.36 | -56.1 | MP2 | 0.449 |
| ss_cold | 80.05 | -40.0 | MP2 | 0.406 |
| ss_hot | 70.82 | -97.9 | MP2 | 0.472 |
| ff_cold | 79.36 | -43.5 | MP2 | 0.445 |
| ff_hot | 56.81 | -127.7 | MNC1 | 0.492 |

Figures from the first-cut schematic, `signoff sim signoff/nanchop.toml cca_dc --corner C`. The review asks for 90 dB and 50 mV.

## Cause

About 50 dB came from the folded cascode and 20 to 25 dB from the output stage.

- The output NMOS (MON, 10/0.5 um at 100 uA, driven from the first stage) had a large output conductance, so the second stage gave a gain near 20.
- The fold node saw the CMFB sinks in triode (MC, Vdsat 0.24 V at 0.26 V) and a short NMOS cascode, 36 uS in all, and the cascode multiplied it by about 13.
- MON's Vgs set the first-stage output near 0.45 V, so the NMOS cascode and the fold sinks had no room under it. The top fold sources (MP, W/L of 3 at 27 uA) were in triode at quiescent.
- The CMFB offset came from ratio errors in its mirror (diode MCD1 at a different Vds and finger width from MC).

## Fix

The amplifier keeps its family (PMOS folded cascode, common-centroid input quad, class-AB Miller output, continuous-time CMFB) with these changes:

- The first stage drives the output PMOS (MOP, 40/1 um in strong inversion). The first-stage output x1 then sits a PMOS Vsg below vdd, between the two fold stacks.
- The output NMOS (MON, 96/1.5 um, about 80 uA) is biased from vbn through rhigh and coupled to x1 by a 0.94 pF MIM for push-pull.
- The NMOS cascode (MNC, 24/1 um) is regulated. A booster NMOS (MB4, 7/2 um at 5 uA from MB3) senses the fold node and drives the cascode gate, and its Vgs sets the fold node near 0.3 V. This replaces the IR-drop cascode bias.
- Every vbn mirror is 3 um long, the CMFB sinks are 3 times the diode in equal 20 um fingers, and the top sources are 2.5 times their reference in equal 12 um fingers, wide for a low Vdsat. The fixed fold sinks are 21 um against the 20 um reference, which centres the output common mode on vcm.
- A 7.8k nulling resistor in series with each 0.6 pF Miller capacitor moves the zero into the left half-plane. The CMFB degeneration is 22k.

| Corner | a0_db | sat_margin_mv | Device | Least other device (mV) | Output CM (V) | Amplifier current (uA) |
|---|---|---|---|---|---|---|
| tt | 99.76 | 16.2 | MON1 | MP1 85.4 | 0.4011 | 460.6 |
| ss_cold | 102.28 | 40.2 | MON1 | MP1 56.8 | 0.3889 | 281.9 |
| ss_hot | 98.14 | -17.7 | MON1 | MNC1 52.2 | 0.3929 | 486.0 |
| ff_cold | 100.46 | 52.7 | MON1 | MP1 80.9 | 0.4090 | 421.1 |
| ff_hot | 96.22 | -7.5 | MON1 | MC1 50.1 | 0.4161 | 709.0 |

Figures from the schematic, `signoff sim signoff/nanchop.toml cca_dc --corner C`. The bench now also checks the boosters and their loads (MB3, MB3B, MB4, MB4B).

The loop, bandwidth and noise stay within their rows:

| Corner | dm_margin_deg, reset open / closed | cm_margin_deg | f3db_mhz | density_nv |
|---|---|---|---|---|
| tt | 94.99 / 87.12 | 55.62 | 11.03 | 19.76 |
| ss_cold | 95.79 / 89.99 | 60.42 | 9.29 | 17.27 |
| ss_hot | 96.67 / 89.14 | 57.23 | 9.30 | 21.59 |
| ff_cold | 93.33 / 84.79 | 52.86 | 13.30 | 17.58 |
| ff_hot | 93.63 / 82.84 | 48.62 | 13.77 | 21.84 |

Figures from the schematic, benches/cca_loop.sp, benches/cca_ac.sp and benches/cca_noise.sp through benches/settled.py with `signoff sim` at each corner, in a scratch configuration that adds chopper_n to the cells of the three benches (the core instantiates it). The core still settles: `signoff sim signoff/nanchop.toml cca_settle --corner tt` gives settle_us = 10.16 (schematic).

## What is still short

The gain is met at every corner. The saturation margin is met by every device except the output NMOS.

The least margin is the output NMOS at the low full-scale output (0.15 V). PSP's Vdsat does not fall below a floor of about four thermal voltages, however weakly the device is inverted. A single 100/1 um NMOS at Vds = 0.15 V (tt models, operating-point sweep of Vgs) gives a Vdsat of 0.109 V at 27 C and 0.128 V at 85 C at currents from 1 to 50 uA. So any device that pulls a 0.15 V output to vss has at most 41 mV of margin at 27 C and 22 mV at 85 C, and the 50 mV row cannot be met at the warm corners by sizing. It needs either a smaller full-scale swing or a margin row that follows the device's Vdsat floor, and the review must decide which.

Every other device keeps 50 mV, but only just at ss_hot (MNC1) and ff_hot (MC1). x1 follows the output PMOS's Vsg, so it is low at ss_hot and high at ff_hot, and the booster's Vgs puts the fold node low at ff_hot, where the CMFB sinks carry the most current. The booster's width (7 um) and the top-source drop (RB2, 19k) are set between those two ends.

## Attempts that failed

Each line is one `cca_dc` run (or the bench named) on a scratch netlist at the corner given.

| Attempt | Corner | Figure | Why |
|---|---|---|---|
| Original topology, fold sinks 1.5 um and wider, MNC 1 um, MON 40/1 um | tt | a0_db 60.24, sat -155.7 mV, output CM 0.292 V | the longer MON has a lower Vgs, so x1 fell to 0.34 V and MNC went into triode |
| First stage drives MOP, plain cascode, MON 100/1.5 um | tt | a0_db 72.48, output CM 0.289 V | 1.5 um vbn mirrors at unequal Vds put 37 uA instead of 30 uA in the top sources |
| Same with 3 um vbn mirrors and 2 um CMFB sinks | tt | a0_db 74.67 | the fold node still saw 36 uS and the plain cascode gave only 24 |
| Regulated cascode, MON 200/3 um, no nulling resistor | tt | dm_margin_reset_deg 67.1 (cca_loop) | MON's 5 pF gate left the coupling cap almost no push-pull, so the output pole came in |
| Output PMOS 60/1 um | ff_hot | MPC1 and MC1 in triode at quiescent | x1 rose to 0.755 V and the booster's Vgs put the fold node at 0.194 V |
| Booster 6 um and 8 um wide, top-source drop 18k (RB2 35 um) | ss_hot, ff_hot | MNC1 36 mV (6 um, ss_hot), MC1 37 mV (8 um, ff_hot) | the fold node moves about 15 mV per step of the booster's width |
| CMFB degeneration 15k | ff_hot | cm_margin_deg 42.95 (cca_loop) | twice the CMFB gain put the whole common-mode loop's crossover past 18 MHz |
| Miller cap 0.79 pF with 6k, MON 160/3 um | ss_cold | f3db_mhz 7.41 (cca_ac) | the nulling resistor over-damped the loop, and the weak push-pull kept the Miller cap large |

## Gain at full-scale output

What the gain budget needs at full scale is the loop gain there, not the saturation margin. cca_dc therefore holds two more copies of the amplifier, each with its own bias, at a differential output of +0.5 V and -0.5 V about its own output common mode (0.15 and 0.65 V a side at 0.40 V). The settling transient ramps them out from mid-scale, so they get their operating points from benches/settled.py like the main copy, and the 1 Hz ac point reads the incremental gain of each. The lesser of the two is the row cca_full_scale_gain, at least 80 dB. cca_saturation_margin stays printed beside it, with its reason in signoff/pending.

| Corner | A0, mid-scale (dB) | Incremental gain at full scale (dB) | Outputs held (V) | Saturation margin (mV) |
|---|---|---|---|---|
| tt | 99.78 | 98.56 | 0.1504 / 0.6504 | 16.3 |
| ss_cold | 102.31 | 101.99 | 0.1385 / 0.6385 | 40.2 |
| ss_hot | 98.18 | 94.11 | 0.1421 / 0.6421 | -17.6 |
| ff_cold | 100.52 | 99.99 | 0.1588 / 0.6588 | 53.1 |
| ff_hot | 96.36 | 92.61 | 0.1650 / 0.6650 | -7.2 |

Figures from the schematic, `signoff sim signoff/nanchop.toml cca_dc --corner C`, about 25 s a run. The gain falls most at the hot corners, where the output NMOS at 0.15 V is deepest in triode, and it keeps 12.6 dB over the row at ff_hot. The two signs give the same gain in the schematic, because the copies are mirror images of each other.

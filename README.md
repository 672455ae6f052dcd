# Nanchop

Nanchop is a power-gated shunt-readout macro for IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -40 to 85 C). It digitizes the voltage across a 2 mOhm shunt, ±50 mV full scale over a 10 kHz band, and its bitstream is valid 20 us after the enable input rises. A chopped capacitively coupled amplifier (CCA) with a gain of 10 drives a 1-bit, second-order, feedforward switched-capacitor delta-sigma modulator clocked at 2.56 MHz (OSR 128).

```
 shunt ─ inp/inn ─ CHI ─ Cin 4p ─┬─ cca_amp ─┬─ CHO ─ INT1 ─ INT2 ─┐
                                  ├─ Cfb 400f ┤         │      │     Σ ─ strongarm ─ bs
                                  └─ 6 x 1M switched ┘   └──────┴─────┘      │
 refp/refn ─────────────────────────────── DAC (into INT1) ◄──────────────────┘
 bias (beta multiplier, start-up, vcm, vcmo) ─ all blocks   sequencer ─ bias_en, run, resets, valid
```

The CCA amplifier is a PMOS folded cascode with a regulated NMOS cascode, whose first stage drives the class-AB output's PMOS, and a continuous-time CMFB. The DC path across each Cfb is six segments of short rhigh devices (a 2.75 um strip) closed for 2 ns once per chop period, in alternating chop halves. The input chopper has NMOS switches only, because the input common mode is 0 V. During reset it holds both Cin plates on inn, and each Cfb is shorted through 0.2 MOhm of rhigh. In power-down the CCA outputs, and through the reset path its virtual grounds, are pulled to vss.

The datasheet, with its curves from `make datasheet-plots`, is doc/datasheet.md.

## Results

The CCA core is simulated from its drawn layout in every CCA row and in the conversion: signoff extracts it, and `make extracted` merges its parallel fingers and grounds its couplings under 0.5 fF outside the signal nets (doc/extracted-core-merge.md). The bias generator is simulated from its extracted netlist too, and the modulator, sequencer and the leak run's DC path from their schematics. The model rows come from the real-number model with its parameters from block runs of those netlists at the same corner (doc/model.md). "CI run" is a `bash .ci/run` on a clean clone of 05d49ca (8 cores, empty HOME, 3,679 s), which ended SIGNOFF OPEN for nanchop (32 of 33 rows, the open one on signoff/pending) and SIGNOFF PASS for cca_core. The present commit differs from it in documents and in a tidier form of layout/cca_core.tcl that draws the same geometry on every layer (KLayout XOR of both cells). Its figures are read from its report. signoff labels the CCA rows "schematic" in its table because the benches also hold kit cells and the leak run's schematic DC path; the core in them is the extracted one.

| Row | Limit | Figure | Worst corner | Margin | View | Run |
|---|---|---|---|---|---|---|
| cca_gain_drift | ±0.2% | -0.0278% to +0.0228% | ff_hot | 0.172 points | extracted core | CI run |
| cca_offset | ±60 uV, 3 sigma of 20 samples | -1.58 to +1.22 uV | tt, 20 samples | 58.4 uV | extracted core | CI run |
| cca_noise | ≤ 30 nV/rtHz | 17.84 to 22.64 | ff_hot | 7.4 | extracted core | CI run |
| cca_bandwidth | ≥ 6 MHz | 8.98 to 13.13 | ss_hot | 2.98 MHz | extracted core | CI run |
| cca_settle | ≤ 20 us | 10.136 to 10.156 us (32 us record) | tt | 9.84 us | extracted core | CI run |
| cca_dm_margin, cca_cm_margin | ≥ 60, ≥ 45 deg | dm 91.06 to 94.35, cm 50.03 to 62.36 | ff_cold (dm), ff_hot (cm) | 31.1, 5.0 deg | extracted core | CI run |
| cca_open_loop_gain, cca_full_scale_gain (own rows) | ≥ 90, ≥ 80 dB | A0 96.31 to 102.24, full scale 92.39 to 101.91 | ff_hot | 6.3, 12.4 dB | schematic amplifier | CI run |
| cca_saturation_margin (own row) | ≥ 50 mV | -22.1 to 51.2, missed at four corners by the output NMOS at the 0.15 V low output | ss_hot | -72.1 mV | schematic amplifier | CI run |
| cca_rail_return (own row) | ≤ 10 mV | 0.214 to 0.464 mV, 2 us after each 100 ns pull | ff_cold | 9.54 mV | extracted core | CI run |
| int1_dm_margin, int1_cm_margin | ≥ 60, ≥ 45 deg | dm 72.47 to 82.22, cm 61.18 to 74.63 | ss_cold (dm), ff_cold (cm) | 12.5, 16.2 deg | schematic OTA | CI run |
| int2_dm_margin, int2_cm_margin | ≥ 60, ≥ 45 deg | dm 99.10 to 106.66, cm 49.70 to 55.30 | ss_cold (dm), ff_cold (cm) | 39.1, 4.7 deg | schematic OTA | CI run |
| bias_startup | ≤ 5 us | 0 to 0.139 us | ss_hot | 4.86 us | extracted bias | CI run |
| conversion_typical | ≤ 1% | 0.1953% (-40 mV) and 0.3906% (+40 mV) | tt +40 mV | 0.61 points | extracted core | CI run |
| conversion | ≤ 1% | 0.0977 to 0.3906% in all ten runs | tt +40 mV | 0.61 points | extracted core | CI run |
| supply_current | ≤ 1200 uA | 890.8 and 891.1 uA | tt -40 mV | 309 uA | extracted core | CI run |
| powerdown_current (stretch) | ≤ 5 uA | 9.26 uA, missed | ff_hot | -4.26 uA | extracted core | CI run |
| inband_noise | ≤ 12 uVrms in 10 kHz | 6.45 to 10.91 uV at a 1 mV input; smaller sines give more noise through the dead band of INT1's residual leak, and miss 12 uV at ff_hot in the model | ff_hot | 1.09 uV | model | CI run |
| model_agreement | ≤ 0.1% | 0.000034 to 0.000204% | ss_hot | 0.0998 points | model against the extracted core | CI run |
| dynamic_range (stretch) | ≥ 72 dB | 70.21 to 74.78 dB, missed at ff_hot | ff_hot | -1.79 dB | model | CI run |
| sequencer_bench | 0 failed checks | 0 of 623 | | | model, default parameters | CI run |
| sequencer_reset | 0 unknown samples | 0, and 0 on the routed netlist (own row) | | | RTL, routed netlist | CI run |
| sequencer_routing | 0 violations | 0 | | | routed layout | CI run |
| sequencer setup and hold, 5% derate | ≥ 0 ns | setup 186.15 (slow) and 186.90 ns (fast), hold 0.312 (slow) and 0.131 ns (fast) | fast hold | 0.131 ns | routed layout, extracted | CI run |

The conversion figures are one to four steps of the sinc2 decoder (0.0977% each at 40 mV). The supply current at the other corners is 550.9 to 1,360.7 uA (ss_cold to ff_hot, printed by the same runs), and each conversion took 742 to 852 s of one core.

Every CCA bench starts from the steady common mode that the DC-path charge sets at its corner, as the leak run prints it, except cca_settle and the conversion, which wake from power-down as the product does (doc/failure-cca-dc-path-charge.md). The leak run builds the dcp clock alone and sets its own tolerances, so that it reads the charge within 2.3% of the converged figure, but its 14 us window is not the path's steady state (150 us records give about -6 mV at tt and +34 mV or more at ff_hot, against -67.5 and -41.5 mV), which is open (signoff/pending, dc_path_charge_accuracy). The 8 us gain record agrees with 100 us records within 0.0006% at tt, ss_cold and ff_hot (doc/gain-record-length.md).

### Drawn core

The CCA core (cca_open) and the bias generator are drawn in Magic (doc/layout.md). signoff/cca_core.toml holds them: DRC clean in the kit's deck, LVS match, and the bandwidth of signoff's full extraction at every corner, 8.93 to 13.12 MHz (10.56 at tt, worst ss_cold, margin 2.93 MHz), SIGNOFF PASS in the CI run. The kit's deck checks the latch-up distance (LU.b) per N+Activ shape; a one-off KLayout run on the GDS, which CI does not make, found no part of N+Activ more than 20 um from a substrate tie (doc/layout.md).

Six planted faults are run in CI, and the CI run caught all six (1,696 s):

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/miller_cap_length.patch | Miller capacitors ten times too long in the schematic alone | the drawn core's LVS |
| tests/faults/cmfb_degeneration_length.patch | CMFB degeneration resistor 4.5 um instead of 45 um, schematic and layout | cca_cm_margin (21.34 to 30.98 deg on the patched copy) |
| tests/faults/miller_cap_drawn_small.patch | Miller capacitors drawn 10 um square in the layout alone | signoff's extraction, which refuses the mismatch before any bench runs (`make extracted`) |
| tests/faults/bias_startup_gate.patch | the bias start-up device's gate on vss, schematic and layout | bias_startup (no start within 30 us at three corners of the patched copy) |
| tests/faults/ready_reset_dropped.patch | the sequencer's ready flop left out of the asynchronous reset | sequencer_reset (77,165 unknown samples on the patched copy) |
| tests/faults/cca_core_clock_order.patch | chop and dcp swapped in the CCA core's wrapper, outside the drawn core | model_agreement (4.28 to 45.65% on the patched copy) |

### Conversion

The whole macro converts from enable at every corner in ngspice, with every analog block as transistors and the sequencer co-simulated in Icarus. Four changes brought all ten conversions to their end (doc/failure-conversion-timestep.md):

- Every bench clock time is a whole multiple of 2^-66 s, because ngspice's pulse sources lost the breakpoint at the end of a rising ramp at about one period start in five with decimal times.
- The comparator is held in its reset phase, and the bit driven low, while int_reset is asserted or run is low. At the operating point the co-simulated sequencer has not yet raised int_reset, so a hold on int_reset alone left the comparator evaluating on equal inputs there, and five conversions of an earlier CI run found no held operating point.
- The DAC enable is set by ph2d and holds itself through one a21o until INT1's ph2 switches have opened. The earlier form with a delay gate left ss_hot without an operating point. Releasing the DAC after those switches removed a 0.3% gain loss at ff_hot (doc/failure-mod-dac-release.md).
- The StrongARM's latch nodes carry 27 fF of MIM each. A Newton failure on a step through the comparator's regeneration leaves a NaN in the solution, from which no retry converges with the kit's PSP through OSDI, and with 14 fF two conversions still stopped that way.

OTA1's chop leak, 10.9 to 14.9% of INT1's state at each chop swap through the input devices' gate-drain capacitance, is neutralized by 168 fF from each OTA input to its own-sign output. That leaves -1.8 to +2.9% and brought the model's in-band noise from 24.7 to 43.7 uV down to 6.4 to 10.9 uV (doc/failure-mod-int1-chop-leak.md). doc/ci-budget.md has the CPU minutes of every CI job.

The OTA currents printed by int1_loop and int2_loop track temperature through the beta-multiplier bias. The crossed corners (slow and cold at 1.26 V, fast and hot at 1.14 V, tt with wcs and bcs passives, sf and fs) are in doc/crossed-corners.md: no block stopped working there, and only the own saturation-margin row missed, as at the locked corners. The comparator was run there again with its 27 fF, with no wrong decision.

## Set-up

The machine needs ngspice, xschem, Icarus Verilog, Magic, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, GNU make, Python 3 with the klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` decides: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do everything on a fresh machine:

```
make conversion     # the main job: the whole macro converts +40 and -40 mV at tt
make test           # unit tests of the measurement code, then signoff run on each configuration, side by side
```

Longer records outside CI: `make settle-long` (cca_settle against a 200 us record at the five corners) and `make conversion-full-scale` (±50 mV at ss_hot and ff_hot).

`make layout` draws the CCA core and the bias generator into build/gds (Magic, then layout/marks.py), `make extracted` writes the merged extracted core, and the two commands above run both where they need them.

Both install the Python packages of requirements.txt first. CI runs `bash .ci/run`, which also installs the system packages and prints its own wall time.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| inp, inn | input | shunt sense lines (Kelvin), common mode 0 V |
| refp, refn | input | 0.8 V and 0.0 V, ±0.8 V differential reference |
| chop | input | 1.28 MHz chopper clock, toggles at each modulator cycle start |
| dcp | input | 2 ns DC-path pulse, once per chop period, alternating halves |
| ph1, ph1e | input | sampling phase and its early copy, 2.56 MHz |
| ph2, ph2d | input | integrating phase and its delayed copy that applies the DAC |
| enable | input | wake-up request, asynchronous |
| bs | output | bitstream, high for a positive input, valid while ph2 is high |
| valid | output | data valid, 19.5 us after enable at the latest |

enable is the only reset of the sequencer. It must be held low until vdd is within its range, because the sequencer has no power-on reset and its flip-flops power up in an unknown state.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: cca_amp, chopper, chopper_n, rseg, ota, strongarm, bias |
| spice/ | hand-written levels: dc_path, cca_open (the drawn core's schematic), cca_core, integrator, modulator, sequencer, nanchop |
| layout/ | the Magic script that draws the CCA core and the bias generator, the GDS marks step, the merge of the extracted core and the layout picture |
| rtl/ | the wake-up sequencer in SystemVerilog, its single-vector wrapper for d_cosim and the real-number model of the CCA and modulator (doc/model.md) |
| flow/ | the sequencer's configuration, constraints and sign-off timing script for the stock OpenROAD flow |
| benches/ | ngspice testbenches, one for each row, their post-processing scripts, the model bench and the Icarus testbenches of the model |
| meas/, tests/ | measurement code and its unit tests; tests/faults holds the planted faults |
| signoff/ | the configurations (nanchop, and cca_core for the drawn core), the locked limits and the pending list |
| doc/ | design review, the drawn core (layout.md) and its merged extraction, a note for each design failure met, the simulation profile, the CI budget, the gain and settling record lengths, the CCA load's DAC pattern, the conversion's accuracy, the crossed corners and the real-number model (model.md) |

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

## Results

Every figure below comes from the schematic (xschem leaf cells, hand-written SPICE above them, the kit's models). "CI run" is the last `bash .ci/run` on a clean clone (8 cores), under the configuration's current tolerances; "first-cut CI" is the run before them. Nothing has been drawn or extracted yet, and the real-number model does not exist yet. The full list of open rows is signoff/pending.

| Row | Limit | Figure | Corners run | Run |
|---|---|---|---|---|
| cca_gain_drift | ±0.2% | not measured away from tt: the command stopped at its 60-minute limit at the other four corners. Gain 9.9688 and leak 6.74 nS at tt. The first-cut CI gave -2.45% at ff_hot, -0.21% at ss_hot, +0.12% and +0.14% at the cold corners | tt | CI run (first-cut CI for the drift) |
| cca_offset | ±60 uV, 3 sigma of 20 samples | -1.88 to +2.02 uV (mean -3 sigma to mean +3 sigma) | tt, 20 samples | CI run |
| cca_noise | ≤ 30 nV/rtHz | 14.6 to 18.3 | tt, ss_hot, ff_cold, ff_hot; ss_cold has no operating point | CI run |
| cca_bandwidth | ≥ 6 MHz | 8.03 to 11.64 | tt, ss_hot, ff_cold, ff_hot; ss_cold has no operating point | CI run |
| cca_settle | ≤ 20 us | 10.14 to 10.16 us | all five | CI run |
| cca_dm_margin | ≥ 60 deg | 84.0 to 86.0 (79.3 or more with the reset closed) | tt, ss_hot, ff_cold, ff_hot | CI run |
| cca_cm_margin | ≥ 45 deg | not measured, see signoff/pending | | |
| int1_dm_margin, int1_cm_margin | ≥ 60, ≥ 45 deg | 78.4 to 85.8, 64.6 to 90.6 | all five | CI run |
| int2_dm_margin, int2_cm_margin | ≥ 60, ≥ 45 deg | 100.9 to 112.5, 48.1 to 55.8 | all five | CI run |
| bias_startup | ≤ 5 us | 0.07 to 0.12 us (enable), 0 (50 us ramp) | all five | CI run |
| conversion_typical | ≤ 1% | +39.844 and -39.844 mV decoded from ±40 mV, error 0.39% | tt | CI run |
| conversion | ≤ 1% | 0.29% to 0.59% at tt, ss_cold, ss_hot and ff_cold -40 mV (0.10%); missed at ff_hot, where +40 mV decodes 2.93% low and -40 mV stops with 'timestep too small' at 39.65 us, and at ff_cold +40 mV, which stops at 12.31 us. CCA outputs 0.172 to 0.735 V per side, OTA1 input common mode 0.392 to 0.556 V over the completed runs | all five | CI run |
| supply_current | ≤ 1200 uA | 937 uA at ±40 mV (605 uA at ss_cold, 974 uA at ss_hot) | tt | CI run |
| powerdown_current (stretch) | ≤ 5 uA | 8.09 uA, missed | ff_hot | CI run |
| inband_noise, model_agreement, dynamic_range | | the model is not built yet | | |
| sequencer rows | | the testbench, reset test and flow are not built yet | | |

The OTA currents printed by int1_loop and int2_loop range from 183 to 452 uA (INT1) and 108 to 259 uA (INT2) over the corners, because the beta-multiplier bias current tracks temperature.

One whole-macro conversion takes about 29 minutes of one core at tt, so CI runs both polarities at every corner. It took 54 minutes in the first cut, because the sequencer's XSPICE devices made ngspice run with trtol 1 and every step between clock edges was held at 2 ns. doc/simulation-profile.md has the profile of its time points, and doc/failure-conversion-timestep.md the 'timestep too small' stops that a loosened charge tolerance caused.

The last CI run (`bash .ci/run` on a clean clone, 8 cores, empty HOME) exited 0 with SIGNOFF OPEN in 6347 s. That is far over the 30 minutes aimed at and leaves 14 minutes of the 120-minute CI limit. The ten conversions start only after the gain, offset and settling benches, and the gain command stopped at its 60-minute limit away from tt, where it runs two rounds of two 100 us records on a loaded machine.

## Set-up

The machine needs ngspice, xschem, Icarus Verilog, GNU make, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` decides: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do everything on a fresh machine:

```
make conversion     # the main job: the whole macro converts +40 and -40 mV at tt
make test           # unit tests of the measurement code, then signoff run on each configuration
```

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
| spice/ | hand-written levels: dc_path, cca_core, integrator, modulator, sequencer, nanchop |
| rtl/ | the wake-up sequencer in SystemVerilog and its single-vector wrapper for d_cosim |
| benches/ | ngspice testbenches, one for each row, and their post-processing scripts |
| meas/, tests/ | measurement code and its unit tests; tests/faults holds the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, a note for each design failure met, the simulation profile, the CI budget, the gain record length and the crossed corners |

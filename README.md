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

The first table comes from the schematic (xschem leaf cells, hand-written SPICE above them, the kit's models, wire loads estimated). "CI run" is the `bash .ci/run` on a clean clone of 4291959 (8 cores, empty HOME), which exited 0 with SIGNOFF OPEN in 4525 s. Since then the core and the bias are drawn (Drawn core, below), the macro configuration simulates the bias from its extracted netlist, and the core's schematic has lost its wire-load estimates, which its LVS does not allow. A clean-clone CI run of 4262d0a with these changes exited 0 in 5571 s, with SIGNOFF PASS on cca_core and SIGNOFF OPEN on nanchop, faults 2 of 2 caught. Its rows, where they differ from the table: cca_gain_drift -0.0140 to +0.0126%, cca_offset -1.98 to +1.76 uV, cca_noise 17.3 to 21.95 nV/rtHz, cca_bandwidth 9.13 to 13.45 MHz, cca_settle 10.136 to 10.156 us, cca_dm_margin 93.4 to 96.7 deg, cca_cm_margin 48.6 to 60.5 deg, bias_startup 0.110 to 0.139 us on the extracted bias, supply_current 888 uA, and the conversion within 0.098% at tt, ss_cold and ff_cold, 0.391% at ss_hot -40 mV and ff_hot +40 mV and 0.488% at ff_hot -40 mV, with ss_hot +40 mV stopping with 'timestep too small' at 6.25 us. The real-number model does not exist yet. The full list of open rows is signoff/pending.

| Row | Limit | Figure | Worst corner | Margin | Run |
|---|---|---|---|---|---|
| cca_gain_drift | ±0.2% | -0.0143% to +0.0122% (gain 9.9959 at tt) | ff_hot | 0.186 points | CI run |
| cca_offset | ±60 uV, 3 sigma of 20 samples | -2.42 to +1.76 uV (mean -3 sigma to mean +3 sigma) | tt, 20 samples | 57.6 uV | CI run |
| cca_noise | ≤ 30 nV/rtHz | 17.3 to 21.8 | ff_hot | 8.2 | CI run |
| cca_bandwidth | ≥ 6 MHz | 9.29 to 13.77 | ss_cold | 3.29 MHz | CI run |
| cca_settle | ≤ 20 us | 10.136 to 10.156 us | tt, ss_cold, ss_hot, ff_hot | 9.84 us | CI run |
| cca_dm_margin | ≥ 60 deg | 93.3 to 96.7 (82.8 to 90.0 with the reset closed) | ff_cold | 33.3 deg | CI run |
| cca_cm_margin | ≥ 45 deg | 48.6 to 60.4, whole common-mode loop broken inside cca_amp | ff_hot | 3.6 deg | CI run |
| cca_open_loop_gain (own row) | ≥ 90 dB | 96.2 to 102.3 | ff_hot | 6.2 dB | CI run |
| cca_saturation_margin (own row) | ≥ 50 mV | -17.7 to 52.7, missed at four corners by the output NMOS at the 0.15 V low output | ss_hot | -67.7 mV | CI run |
| int1_dm_margin, int1_cm_margin | ≥ 60, ≥ 45 deg | 78.4 to 85.8, 64.6 to 90.6 | ss_cold, ff_hot | 18.4, 19.6 deg | CI run |
| int2_dm_margin, int2_cm_margin | ≥ 60, ≥ 45 deg | 100.9 to 112.5, 48.1 to 55.8 | ss_cold, ff_cold | 40.9, 3.1 deg | CI run |
| bias_startup | ≤ 5 us | 0.067 to 0.120 us (enable), 0 (50 us ramp) | ss_cold | 4.88 us | CI run |
| conversion_typical | ≤ 1% | +39.961 and -39.961 mV decoded from ±40 mV, error 0.098% | tt | 0.90 points | CI run |
| conversion | ≤ 1% | 0.098% at tt, ss_cold +40 mV and ff_cold, 0.293% at ss_hot -40 mV, 0.391% at ff_hot; ss_cold -40 mV and ss_hot +40 mV stop with 'timestep too small' (7.04 and 6.64 us). CCA outputs 0.135 to 0.693 V per side, OTA1 input common mode 0.424 to 0.584 V | ss_cold, ss_hot (no value) | | CI run |
| supply_current | ≤ 1200 uA | 917 uA at ±40 mV (564 uA at ss_cold, 1406 uA at ff_hot) | tt | 283 uA | CI run |
| powerdown_current (stretch) | ≤ 5 uA | 9.17 uA, missed | ff_hot | -4.17 uA | CI run |
| inband_noise, model_agreement, dynamic_range | | the model is not built yet | | | |
| sequencer rows | | the testbench, reset test and flow are not built yet | | | |

### Drawn core

The CCA core (cca_open) and the bias generator are drawn in Magic (doc/layout.md). signoff/cca_core.toml holds them in the CI run: DRC clean in the kit's deck, LVS match, and the extracted bandwidth at every corner.

| Row | Limit | Figure (extracted layout) | Worst corner | Margin | Run |
|---|---|---|---|---|---|
| cca_bandwidth (cca_core) | ≥ 6 MHz | 10.54 at tt, 8.92 to 13.10 | ss_cold | 2.92 MHz | CI run |

Every CCA bench and the conversion were also run once at tt on the extracted core, outside CI (`signoff sim signoff/nanchop.toml BENCH --corner tt` with cca_open from its layout; the bias from its schematic in the first five, from its extracted netlist in the rest). All met their rows:

| Bench | Figure at tt, extracted core |
|---|---|
| cca_ac | 10.74 MHz |
| cca_noise | 20.3 nV/rtHz |
| cca_loop | dm 93.1 deg, cm 57.9 deg (ff_hot: dm 91.3, cm 50.0) |
| cca_rails | returns to 0.401 V from either rail |
| cca_settle | 10.156 us, virtual grounds 0.54 mV from the output common mode at release |
| cca_offset | -1.89 to +1.44 uV over 20 samples |
| cca_gain | gain 9.9824 (9.9959 on the schematic) |
| conversion | ±40 mV decoded within 0.195%, 891 uA, 55 and 57 min a run |
| powerdown | 2.34 uA |

The macro configuration still simulates cca_open's schematic, because the whole run on the extracted core needs about 960 process minutes, more than CI's two hours on eight cores (signoff/pending, extracted_core).

Two planted faults are run in CI. tests/faults/miller_cap_length.patch enters the Miller capacitors ten times too long in the schematic alone, and the drawn core's LVS catches it. tests/faults/cmfb_degeneration_length.patch draws the CMFB degeneration resistor 4.5 um instead of 45 um in both the schematic and the layout, and cca_cm_margin catches it (21.6 deg at ff_hot when tried by hand). A third, the Miller capacitors drawn 10 um square in the layout alone, waits for the extracted core in the macro configuration (signoff/pending). The OTA currents printed by int1_loop and int2_loop range from 183 to 452 uA (INT1) and 108 to 259 uA (INT2) over the corners, because the beta-multiplier bias current tracks temperature. The crossed corners (slow and cold at 1.26 V, fast and hot at 1.14 V, tt with wcs and bcs passives, sf and fs) are in doc/crossed-corners.md: no block stopped working there.

One whole-macro conversion takes 41 to 46 minutes of one core in CI, with the charge tolerance of 1e-15 that the conversion deck runs at (doc/failure-conversion-timestep.md). doc/simulation-profile.md has the profile of its time points, and doc/ci-budget.md the CPU minutes of every CI job.

## Set-up

The machine needs ngspice, xschem, Icarus Verilog, Magic, GNU make, Python 3 with the klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` decides: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do everything on a fresh machine:

```
make conversion     # the main job: the whole macro converts +40 and -40 mV at tt
make test           # unit tests of the measurement code, then signoff run on each configuration
```

`make layout` draws the CCA core and the bias generator into build/gds (Magic, then layout/marks.py), and the two commands above run it where they need it.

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
| layout/ | the Magic script that draws the CCA core and the bias generator, the GDS marks step and the layout picture |
| rtl/ | the wake-up sequencer in SystemVerilog and its single-vector wrapper for d_cosim |
| benches/ | ngspice testbenches, one for each row, and their post-processing scripts |
| meas/, tests/ | measurement code and its unit tests; tests/faults holds the planted faults |
| signoff/ | the configurations (nanchop, and cca_core for the drawn core), the locked limits and the pending list |
| doc/ | design review, the drawn core (layout.md), a note for each design failure met, the simulation profile, the CI budget, the gain record length and the crossed corners |

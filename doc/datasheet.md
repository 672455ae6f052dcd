# Nanchop datasheet

Nanchop digitizes the voltage across a 2 mOhm shunt, ±50 mV full scale (±25 A) over a 10 kHz band, on IHP SG13G2 at 1.2 V. A chopped capacitively coupled amplifier (CCA) with a gain of 10 drives a 1-bit, second-order, feedforward switched-capacitor delta-sigma modulator clocked at 2.56 MHz (OSR 128). The macro is power-gated by one enable input, and its bitstream is valid 19.5 us after enable rises at the latest. The reference, the clock phases and the decimation filter are outside the macro.

```
 shunt ─ inp/inn ─ CHI ─ Cin 4p ─┬─ cca_amp ─┬─ CHO ─ INT1 ─ INT2 ─┐
                                  ├─ Cfb 400f ┤         │      │     Σ ─ strongarm ─ bs
                                  └─ 6 x 1M switched ┘   └──────┴─────┘      │
 refp/refn ─────────────────────────────── DAC (into INT1) ◄──────────────────┘
 bias (beta multiplier, start-up, vcm, vcmo) ─ all blocks   sequencer ─ bias_en, run, resets, valid
```

The input chopper CHI swaps the sense lines at 1.28 MHz ahead of two 4 pF MIM input capacitors, and the output chopper CHO demodulates at the first integrator's sampling switches, so each modulator sample closes one chop half-period. The DC path across each 400 fF feedback capacitor is six 1 MOhm segments of rhigh, closed for 2 ns once per chop period. A beta-multiplier bias with a start-up circuit feeds every block, and a wake-up sequencer in SystemVerilog, clocked by ph1, releases the blocks in order after enable.

## Features

- Chopped CCA with a gain of 10 set by capacitor ratio, trimmed digitally at tt and 27 C
- 1-bit second-order feedforward SC delta-sigma modulator, 2.56 MHz, OSR 128
- Input common mode at 0 V (low-side shunt), NMOS-only input chopper
- Single asynchronous enable, with wake-up to valid data in 50 ph1 cycles
- Power-down opens the bias and stops every internal clock, while the external clocks keep running
- Drawn CCA core (amplifier, choppers, capacitor array, DC-path segments), DRC clean and LVS matched

## Operating conditions

Absolute maximum ratings have not been characterized.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.14 | 1.20 | 1.26 | V |
| Ambient temperature | -40 | 27 | 85 | C |
| Differential input inp - inn, full scale | -50 | | +50 | mV |
| Input common mode | | 0 | | V |
| refp | | 0.8 | | V |
| refn | | 0.0 | | V |
| Modulator clock (ph1, ph2) | | 2.56 | | MHz |
| Chopper clock (chop) | | 1.28 | | MHz |

The sign-off corners are:

| Corner | Process | vdd | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ss_hot | ss | 1.14 V | 85 C | wcs |
| ff_cold | ff | 1.26 V | -40 C | bcs |
| ff_hot | ff | 1.26 V | 85 C | bcs |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| inp, inn | input | shunt sense lines (Kelvin), common mode 0 V |
| refp, refn | input | 0.8 V and 0.0 V, ±0.8 V differential reference |
| chop | input | 1.28 MHz chopper clock, toggles at each modulator cycle start |
| dcp | input | 2 ns DC-path pulse, once per chop period, alternating halves |
| ph1, ph1e | input | sampling phase and its early copy for bottom-plate sampling, 2.56 MHz |
| ph2, ph2d | input | integrating phase and its delayed copy that applies the DAC |
| enable | input | wake-up request, asynchronous |
| bs | output | bitstream, high for a positive input, valid while ph2 is high |
| valid | output | data valid |

The bitstream is decoded as the input times 10 over the 0.8 V reference: with each bit taken as +1 or -1, the input is 80 mV times the filtered mean of the bits. The benches use a sinc2 of 2 x 64 samples starting at valid.

## Clocks and timing

Every clock enters through kit standard cells gated by the sequencer's run signal. The clocks must follow this pattern within each chop period of 781.25 ns:

| Time from rising chop edge | Event |
|---|---|
| 0 | chop rises, ph2 rises 2 ns later |
| 10 ns | ph2d rises and the DAC is applied with the bit latched at the last ph1 fall |
| 160 to 162 ns | dcp closes the DC path (even chop periods) |
| 190 ns | ph2 and ph2d fall |
| 198 ns | ph1 and ph1e rise |
| 384 ns, 386 ns | ph1e falls, then ph1 falls and the comparator fires |
| 390.6 ns | chop falls and the cycle repeats, with dcp at 550.6 ns in odd chop periods |

dcp must alternate between the chop-high half (even periods) and the chop-low half (odd periods). A pulse that always falls in the same half acts as a sampled servo on the output and shifts it by up to the amplified input.

### Wake-up

The sequencer holds the macro in power-down while enable is low, and enable low resets it asynchronously. Times count from the enable edge and include the two-flop synchronizer on ph1, so they are the latest:

| ph1 cycles after enable | Time | Action |
|---|---|---|
| 2 | 0.8 us | bias_en and run rise, cca_reset and int_reset stay asserted |
| 23 | 9.0 us | cca_reset opens on a ph1 edge in a chop-low half, CHI starts chopping at the next rising chop edge |
| 27 | 10.5 us | int_reset opens |
| 50 | 19.5 us | valid rises |

enable must be held low until vdd is within its range. The sequencer has no power-on reset, its flip-flops power up in an unknown state, and only enable low forces them into power-down.

## Electrical characteristics

Min and max are the extremes over the corners named, typ is tt. The view says what was simulated in place of the CCA core, the bias or the amplifier: the extracted core is the merged copy of signoff's extraction of the drawn core (parallel fingers as one device, couplings under 0.5 fF grounded outside the signal nets). The runs are listed below the table.

| Parameter | Conditions | Min | Typ | Max | Limit | Worst corner | View | Run |
|---|---|---|---|---|---|---|---|---|
| CCA closed-loop gain | ±40 mV, 8 us records, five corners | 9.978635 | 9.981413 | 9.983685 | none, trimmed at tt | | extracted core | CI |
| CCA gain drift against tt at 27 C | five corners | -0.0278% | 0 | +0.0228% | ±0.2% | ff_hot | extracted core | CI |
| CCA input offset before trim, mean ± 3 sigma | tt, 20 mismatch samples | -1.58 uV | | +1.22 uV | ±60 uV | tt | extracted core | CI |
| CCA input noise at 1.28 MHz | unchopped, DC path closed, .noise estimate | 17.84 nV/rtHz | 20.461 nV/rtHz | 22.64 nV/rtHz | ≤ 30 nV/rtHz | ff_hot | extracted core | CI, DS |
| CCA closed-loop -3 dB bandwidth | loaded, DC path closed | 8.98 MHz | 10.581 MHz | 13.13 MHz | ≥ 6 MHz | ss_hot | extracted core | CI, DS |
| Settling of the demodulated CCA output to 0.5% after enable | +50 mV, chop-period means, 32 us record | 10.136 us | 10.156 us | 10.156 us | ≤ 20 us | tt | extracted core | CI, DS |
| CCA differential loop phase margin | loaded | 91.06 deg | | 94.35 deg | ≥ 60 deg | ff_cold | extracted core | CI |
| CCA common-mode loop phase margin | whole common-mode loop | 50.03 deg | | 62.36 deg | ≥ 45 deg | ff_hot | extracted core | CI |
| CCA amplifier open-loop DC gain | mid-scale | 96.31 dB | | 102.24 dB | ≥ 90 dB (own row) | ff_hot | schematic amplifier | CI |
| CCA amplifier open-loop gain at full scale | outputs 0.15 and 0.65 V | 92.39 dB | | 101.91 dB | ≥ 80 dB (own row) | ff_hot | schematic amplifier | CI |
| CCA saturation margin, output NMOS | 0.15 V output | -22.1 mV | 13.3 mV | 51.2 mV | ≥ 50 mV (own row), missed | ss_hot | schematic amplifier | CI, P |
| CCA return from a rail | 2 us after a 100 ns pull | 0.214 mV | | 0.464 mV | ≤ 10 mV (own row) | ff_cold | extracted core | CI |
| Virtual grounds minus output common mode at reset release | 3 ns before the release, tt, ss_cold, ff_cold | -17.4 mV | -6.00 mV | -3.5 mV | none (1 mV aimed at) | ss_cold | extracted core | R, DS |
| INT1 differential loop phase margin | integrating phase | 72.47 deg | 80.45 deg | 82.22 deg | ≥ 60 deg | ss_cold | schematic OTA | CI |
| INT1 common-mode loop phase margin | | 61.18 deg | 65.78 deg | 74.63 deg | ≥ 45 deg | ff_cold | schematic OTA | CI |
| INT2 differential loop phase margin | integrating phase | 99.10 deg | | 106.66 deg | ≥ 60 deg | ss_cold | schematic OTA | CI |
| INT2 common-mode loop phase margin | | 49.70 deg | | 55.30 deg | ≥ 45 deg | ff_cold | schematic OTA | CI |
| Bias start-up to within 2% of its current | after enable, or after a 50 us supply ramp | 0 us | | 0.139 us | ≤ 5 us | ss_hot | extracted bias | CI |
| Conversion error, typical | ±40 mV, sinc2 of 2 x 64 from valid, tt | 0.1953% | | 0.3906% | ≤ 1% | tt +40 mV | extracted core | CI |
| Conversion error, corners | ±40 mV, all ten runs | 0.0977% | | 0.3906% | ≤ 1% | tt +40 mV | extracted core | CI |
| Supply current, converting | ±40 mV, tt | 890.8 uA | | 891.1 uA | ≤ 1200 uA at tt | tt -40 mV | extracted core | CI |
| Supply current, converting, other corners | ±40 mV, all ten runs | 550.9 uA | | 1,360.7 uA | none (row at tt) | ff_hot | extracted core | CI |
| Power-down current | enable low, clocks running, ff_hot | | | 9.26 uA, missed | ≤ 5 uA (stretch) | ff_hot | extracted core | CI |
| Power-down current at tt | enable low, clocks running | | not measured | | | | | |
| In-band input-referred noise | 10 kHz, 1 mV sine, five corners; smaller sines give more noise through the dead band of INT1's residual leak, and miss 12 uV at ff_hot in the model | 6.452 uV | 7.686 uV | 10.91 uV | ≤ 12 uVrms | ff_hot | model | CI |
| Dynamic range | 10 kHz, 50 mV full-scale sine over the in-band noise | 70.21 dB, missed at ff_hot | 73.26 dB | 74.78 dB | ≥ 72 dB (stretch) | ff_hot | model | CI |
| Model against transistors on CCA gain | five corners | 0.000034% | 0.000103% | 0.000204% | ≤ 0.1% | ss_hot | model against the extracted core | CI |
| Sequencer testbench, reset test, routing and slack | testbench around the model, Icarus reset test, stock OpenROAD flow with a 5% derate | | 0 failures in 623 checks, 0 unknown samples, 0 violations | | 0 failures, 0 unknown outputs, 0 violations, slack ≥ 0 | fast hold slack 0.131 ns (setup 186.15 ns slow, 186.90 ns fast, hold 0.312 ns slow) | model, RTL, routed layout | CI |
| Drawn core DRC errors | kit's KLayout deck, cca_open and bias | | 0 | | 0 | | layout | CC |
| Drawn core N+Activ more than 20 um from a substrate tie | each part, cca_open and bias (LU.b) | | 0 | | 0 | | layout | LU |
| Drawn core LVS | cca_open and bias against their schematics | | match | | match | | layout | CC |
| Drawn core bandwidth, full extraction | loaded, DC path closed | 8.93 MHz | 10.56 MHz | 13.12 MHz | ≥ 6 MHz | ss_cold | full extracted core | CC |

Runs:

- CI: `bash .ci/run` on a clean clone of 05d49ca (8 cores, empty HOME, 3,679 s), figures read from its report and, for the supply current at the corners and the closed-loop gains, from the conversion and cca_gain runs' own printout. The nanchop configuration ended SIGNOFF OPEN with 32 of 33 rows met, the open one (the saturation margin) on signoff/pending.
- CC: the same CI run, signoff/cca_core.toml, SIGNOFF PASS (8.93 to 13.12 MHz).
- LU: a one-off KLayout run on the GDS of 05d49ca, N+Activ outside NWell less the contacted substrate ties grown by 20 um. The kit's deck, which signoff's drc runs, checks LU.b for each N+Activ shape as a whole. CI does not make this run.
- DS: `make datasheet-plots` at tt on the source of 05d49ca, which runs `signoff sim signoff/nanchop.toml BENCH --corner tt --out build/plots/BENCH` for cca_settle, cca_ac_curve and cca_noise_curve. The last two are cca_ac and cca_noise with the whole sweep written out, and they print the row's figure from the same run.
- P: the cca_dc row at tt from the steady common mode of the leak deck (signoff/pending, cca_saturation_margin).
- R: cca_settle read from its record 3 ns before the release crossing (Virtual grounds short of the output common mode at reset release, Reading of the release figure).

The CCA benches hold kit cells and the leak run's schematic DC path beside the extracted core, so signoff labels their rows "schematic" in its own table. Every CCA bench but the settling and the conversion starts from the steady common mode that the DC-path charge sets at its corner, as the leak run prints it.

## Typical curves

The curves are written by `make datasheet-plots` (doc/plots/datasheet_plots.py) from the DS runs at tt. No record is kept with them.

![Settling after enable](datasheet_settle.png)

Demodulated CCA output (outp - outn) after enable at +50 mV, with the mean of each chop period and, below, each mean's error against the settled value with the 0.5% band and the 20 us limit. Run: `signoff sim signoff/nanchop.toml cca_settle --corner tt --out build/plots/cca_settle`, tt, extracted core with the extracted bias, the co-simulated sequencer and a transistor copy of INT1's input as the load. The settled value is the mean of the last quarter of the 32 us record, as the row takes it. The chop-period means sit at zero until cca_reset opens, 9.0 us after enable at the latest.

![Closed-loop response](datasheet_ac.png)

Differential closed-loop gain of the loaded CCA with the DC path held closed and the choppers static, against the 6 MHz limit. Run: `signoff sim signoff/nanchop.toml cca_ac_curve --corner tt --out build/plots/cca_ac_curve`, tt, extracted core. The rise near 60 kHz and the fall below it come from the DC path held closed: its six segments form a distributed RC line of about 6 MOhm with 3.6 pF to the substrate, whose end-to-end admittance turns past -90 degrees there and cancels much of Cfb's. The gain of 4 pF over 400 fF in parallel with a uniform line of those values (sCin over sCfb plus the line's end-to-end admittance) gives 3.9 dB at 10 kHz and a peak of 28.7 dB near 60 to 70 kHz, as the curve shows. In operation the path closes for 2 ns once per chop period, and the chopped signal lies at 1.28 MHz, so the product never sees this response.

![Input noise density](datasheet_noise.png)

Input-referred noise density of the unchopped CCA in its feedback network with the DC path closed, against the 30 nV/rtHz limit, which the row reads at 1.28 MHz. Run: `signoff sim signoff/nanchop.toml cca_noise_curve --corner tt --out build/plots/cca_noise_curve`, tt, extracted core. ngspice has no periodic noise analysis, so this is a .noise estimate of the static circuit. The chopper moves the 10 kHz signal band to 1.28 MHz, so the rise of the density below about 300 kHz is not seen by the signal.

## Power-down

While enable is low the sequencer holds bias_en and run low and cca_reset and int_reset asserted. Its outputs follow enable directly, so the macro is in power-down from the first instant that enable is low, before any ph1 edge. In power-down:

- the bias is open, so no block draws its operating current;
- the internal copies of every clock are stopped by their gates, while the external clocks may keep running;
- the CCA outputs are pulled to vss, and through the reset path its virtual grounds too, with both Cin input plates held on inn and each Cfb shorted through 0.2 MOhm of rhigh;
- the integrators' capacitors are shorted, and the comparator is held in its reset phase with the bit low.

When enable rises again the macro wakes as in the wake-up table. The CCA starts from discharged feedback capacitors, so its output swings to the full amplified input from the first half-period after cca_reset opens. The power-down current is given in the electrical characteristics.

## Drawn core

The CCA core (cell cca_open) and the bias generator are drawn in Magic by layout/cca_core.tcl from the kit's device generators and standard cells, with no router (doc/layout.md). The core is 711.7 x 470.3 um (0.335 mm2), a third of it the DC paths across the top. The floorplan is not compacted.

![Drawn CCA core](cca_core_layout.png)

The picture is written by `make layout-picture`. The input quad is an ABBA row with dummies in one n-well, the capacitor array is common-centroid between the two sides with a ring of dummy units and shielded virtual-ground trunks, and the 192 rhigh strips of the two DC paths alternate in one row. Antenna, density and LEF checks have not been run, and no LEF is written.

## Not met or not built

The figures of each item are in the electrical characteristics, and signoff/pending keeps the reasons.

- CCA saturation margin (own row): missed at four corners by the output NMOS at the 0.15 V low output.
- Power-down current (stretch): missed at ff_hot.
- In-band noise below the 1 mV test sine: missed at ff_hot in the model, through INT1's residual leak.
- Dynamic range (stretch): missed at ff_hot by 1.77 dB, where the neutralization of OTA1's chop leak leaves the largest residual (2.9%).
- Virtual-ground common mode at reset release: short of the 1 mV aimed at, at ss_cold and ff_cold. No row pays for it.
- The DC-path charge is read from a 14 us window that is not the path's steady state (doc/failure-cca-dc-path-charge.md).
- The settling row takes its settled value from a 32 us record in CI, and the 200 us record is `make settle-long` (doc/cca-settle-record.md).

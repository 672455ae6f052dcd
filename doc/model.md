# Real-number model

The model (rtl/modulator_model.sv) holds the chopped CCA and the second-order feedforward modulator as their sampled equations, in real-valued SystemVerilog that Icarus runs (`iverilog -g2012`). It is clocked by the macro's own phases, and nanchop_model wraps it with rtl/sequencer.sv, unchanged, so it has the macro's ports. The model bench `model` sets every parameter from block runs of the same netlist at the corner, runs the model with a fixed seed and prints the rows inband_noise, model_agreement and dynamic_range.

## Equations

We write the differential CCA as its single-ended half. The inverting amplifier's output w sits across Cfb from the virtual ground, vcin is the chopped input on Cin and q is the charge on the virtual ground over Cin:

    w   = -G (vcin + q),        G = R / (1 + 1/T)
    out = -chop w

R is Cin/Cfb as drawn (ten copies of the feedback unit, R = 10) and G is the charge gain that the block run gives with the DC path held open, so the loop gain T is the one that G implies against the drawn ratio. w moves towards its settled value with the closed-loop band f3db (tau = 1/(2 pi f3db)). The input chopper flips vcin at every chop edge and stays parked (vcin = 0) until the first rising chop edge after the reset, as the core's hold latch does.

The DC path across each Cfb is six switched rhigh strips in series. At each dcp closure, once a chop period in alternating halves, switch k passes Csw (v(k-1) - v(k)) from one strip to the next, where v(0) is the virtual ground and each strip holds Cstrip. The charge that leaves the virtual ground is taken from Cfb (q -= dQ1 / Cin). The last strip is tied to w through its own resistance and follows it with a time constant of 4 Rseg Cstrip / pi^2. A DC voltage across the path thus sees a conductance of Csw / (6 Tchop), while the chopped signal, which alternates each half, moves the floating strips very little, which is what the transistor records show.

The input-referred noise is a Gaussian sample at every chop edge, added to the input ahead of the chopper. Its rms is en sqrt(pi/2 f3db): the white spot density en sampled through the closed-loop band, so the whole band's noise folds into the samples.

The modulator runs once a cycle. With u the CCA output held as ph1e falls and b = +-1 the bit decided as ph1 falls:

    x1 += c1 u - c1r Vref b - l1 x1          at the end of ph2
    x2 += c2 x1(ph1e) - l2 x2                at the end of ph2
    b   = sign(u + 10 x1 + 12.5 x2)          as ph1 falls

Vref is 0.8 V, and the passive sum keeps its drawn weights of 1 : 10 : 12.5. With c1 = 0.2, c2 = 0.4 and no leak the noise transfer function is (1 - 1/z)^2. l1 is the share of INT1's state lost at each chop swap through OTA1's swapped gate-drain capacitance (doc/failure-mod-int1-chop-leak.md), which moves the first zero of the noise transfer function to 1 - l1.

While the sequencer holds cca_reset the CCA's charge, strips and output are cleared, and while it holds int_reset both integrators are cleared and the bit is held low. The clocks of both blocks are gated by run. With enable low bs and valid are low, and with enable high and vdd outside 1.14 to 1.26 V they are unknown.

## Parameters

| Parameter | Where it comes from | tt |
|---|---|---|
| G (Gain) | cca_gain's 8 us records at +-40 mV with the DC path held open after release, read 1 ns before each ph1e fall | 9.98142 |
| f3db (BandMhz) | cca_ac's loaded band with the DC path closed, from the settled steady-common-mode state | 10.576 MHz |
| en (NoiseNv) | cca_noise's spot density at 1.28 MHz from the same state | 20.46 nV/rtHz |
| Csw (SwitchFf) | six times the leak run's conductance times the chop period | 30.67 fF |
| Cstrip (StripFf) | area and edge of the rhigh devices of rseg at the kit's 0.09 fF/um2 and 0.025 fF/um | 593.9 fF |
| Rseg | the closed path's resistance over six | 1.016 MOhm |
| c1, c1r, l1 (Int1Gain, Int1DacGain, Int1Leak) | the fit of int1_charge's record: charge steps of Ci1 against the sample, the bit and the state | 0.1877, 0.1876, 0.1261 |
| c2, l2 (Int2Gain, Int2Leak) | the same record: steps of x2 against x1 and x2 | 0.2989, 0.0067 |

The transistor gain that the model is compared with is that of the same 8 us records with the DC path pulsing, as cca_gain makes it. The model's gain is read in the model from the same release, input and window (model_gain_tb).

c2 comes out at 0.30 where 0.4 is drawn. The fit's residuals are small and we have not separated the share of INT2's own parasitics from that of INT1's loading while Cs2 samples. c1 comes out at 0.188 where 0.2 is drawn.

## Measurements

The long record (model_noise_tb) wakes the macro at 1 us and takes 2^18 bits after valid, read late in each ph2, while a 1 mV sine on bin 103 (1006 Hz) is applied. The bitstream's spectrum is taken with a four-term Blackman-Harris window (meas/spectrum.py). The noise is the density between the fifth bin and 10 kHz, less nine bins about the sine, integrated over the band. It is referred to the input through the sine's own amplitude in the bitstream, and the dynamic range is the power of a 50 mV full-scale sine over that noise.

## Results

Every figure below comes from the model with parameters from the schematic modulator and the merged extracted CCA core, with `signoff sim signoff/nanchop.toml model --corner CORNER`, seed 1.

With OTA1's chop leak neutralized (doc/failure-mod-int1-chop-leak.md) and the 27 fF latch capacitors (the clean-clone CI run of 0a0ea47 printed the same inband_noise, dr_db and gain_agreement_pct at every corner; in the CI run of 1d50a59, whose testbench clocks sit 50 ps later at the middle of each ramp, inband_noise was 7.752, 6.395, 7.711, 8.006 and 10.890 uV and dr_db 73.18, 74.85, 73.23, 72.90 and 70.23 at tt, ss_cold, ss_hot, ff_cold and ff_hot, with the same agreement):

| Corner | Transistor gain, path pulsing | gain_agreement_pct | f3db | en | Leak | c1 | l1 | c2 | inband_noise_uv | dr_db |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.9814 | 0.000103 | 10.576 MHz | 20.46 nV/rtHz | 6.54 nS | 0.1999 | 0.0017 | 0.2989 | 7.767 | 73.16 |
| ss_cold | 9.9837 | 0.000116 | 8.988 | 17.84 | 6.46 | 0.2019 | -0.0176 | 0.3103 | 6.474 | 74.75 |
| ss_hot | 9.9815 | 0.000204 | 8.972 | 22.30 | 6.55 | 0.2013 | -0.0140 | 0.3068 | 7.811 | 73.11 |
| ff_cold | 9.981 | 0.000038 | 12.684 | 18.23 | 6.70 | 0.1979 | 0.0225 | 0.2891 | 8.004 | 72.90 |
| ff_hot | 9.9786 | 0.000093 | 13.119 | 22.64 | 7.24 | 0.1970 | 0.0290 | 0.2849 | 10.89 | 70.23 |

inband_noise is met at every corner at its 1 mV sine, with the least margin at ff_hot (1.11 uV), where the neutralization leaves the largest leak. At ff_hot smaller sines give more than 12 uV, because that residual leak still leaves a dead band about each idle pattern. The stretch row dynamic_range is met at four corners and missed at ff_hot by 1.77 dB. The ss_cold run was the second of two: the first, beside fourteen other runs on the machine, ran past the bench's 12 minutes and was stopped, and the bench now has 20.

Before the neutralization, on the same CCA core:

| Corner | G, path open | Transistor gain, path pulsing | Model gain | gain_agreement_pct | f3db | en | Leak | c1 | l1 | c2 | inband_noise_uv | dr_db |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.981418 | 9.981408 | 9.981418 | 0.000103 | 10.576 MHz | 20.46 nV/rtHz | 6.54 nS | 0.1877 | 0.1261 | 0.2989 | 35.44 | 59.98 |
| ss_cold | 9.983696 | 9.983684 | 9.983696 | 0.000116 | 8.988 | 17.84 | 6.46 | 0.1894 | 0.1089 | 0.3103 | 24.74 | 63.10 |
| ss_hot | 9.981498 | 9.981478 | 9.981498 | 0.000204 | 8.972 | 22.30 | 6.55 | 0.1890 | 0.1119 | 0.3069 | 27.27 | 62.26 |
| ff_cold | 9.981049 | 9.981045 | 9.981049 | 0.000038 | 12.684 | 18.23 | 6.70 | 0.1860 | 0.1445 | 0.2891 | 40.02 | 58.92 |
| ff_hot | 9.978644 | 9.978635 | 9.978644 | 0.000093 | 13.119 | 22.64 | 7.24 | 0.1853 | 0.1494 | 0.2849 | 43.67 | 58.17 |

In both runs model_agreement is met at every corner, with a margin of 0.0998 points. The DC path's share of the transistor gain is under 0.0001% at every corner, and the model's strips move the gain by less than 1e-7, so the row holds the model to the charge gain that it is given and to the chopping, reset release and reading that it shares with cca_gain. Before the neutralization inband_noise (at most 12 uV) was missed at every corner, by 12.7 uV at ss_cold and by 31.7 uV at ff_hot, and the stretch row dynamic_range (at least 72 dB) at every corner too. The noise followed INT1's leak l1 across the corners.

The level dependence was larger before the neutralization. The model alone, run from the parameter file that the first tt run wrote before it (`SIGNOFF_DIR=DIR python3 benches/model.py --model-only model_parameters.txt --tone-mv A --seed S`, seed 1 unless named), gives at tt:

| Sine | 0.3 mV | 0.5 mV | 1 mV | 2 mV | 5 mV | 10 mV | 20 mV |
|---|---|---|---|---|---|---|---|
| In-band noise | 47.3 uV | 50.7 uV | 35.4 uV | 26.7 uV | 14.1 uV | 15.1 uV | 17.5 uV |

Seeds 2 and 3 give 34.3 and 36.1 uV at 1 mV, and seed 2 gives 15.6 uV at 5 mV. The row's figure is the one at 1 mV, 34 dB below full scale.

With Int1Leak set to zero in that file, the same tt parameters give 7.8 uV at 1 mV and 7.9 uV at 5 mV, and with NoiseNv also set to zero the quantization alone leaves 1.7 uV at 1 mV, so the CCA's sampled noise takes about 7.6 uV. Both rows that read the noise were therefore missed through INT1's chop leak, which led to the neutralization.

## Sequencer testbench

benches/sequencer_tb.sv (bench `sequencer_tb`, row sequencer_bench) runs nanchop_model with its default parameters, those of the first tt run below, and counts failed checks. Its checks and results are in doc/sequencer.md.

## Planted fault

tests/faults/cca_core_clock_order.patch swaps chop and dcp in the instance line of spice/cca_core.spice, a file outside the drawn core and its LVS. The leak run drives the DC path alone, and the band and noise runs hold both nets high, so they give their usual figures. The gain records see the slip: the choppers switch on the 2 ns pulses and the DC path is closed through each chop-high half. With the patch at tt the bench printed an open-path gain of 7.0045, which the model takes as its G, and a transistor gain of 7.9704 with the path pulsing, so gain_agreement_pct was 12.12 and model_agreement failed. At ff_hot the open-path gain was 2.336 against 4.298, and the agreement 45.65%.

## Cost

Each corner's block runs and model runs are timed from the CPU time of the bench's child processes, which it prints (`*_cpu_s`). One core at a time, beside the runs of other jobs on the machine:

| Corner | Leak | Gain records (four, 8 us) | Band and noise | Integrators | Model (Icarus) | Total |
|---|---|---|---|---|---|---|
| tt | 16.6 s | 183.1 s | 5.5 s | 29.2 s | 36.8 s | 4.5 min |
| ss_cold | 20.0 | 275.4 | 6.9 | 36.7 | 44.0 | 6.4 min |
| ss_hot | 17.0 | 283.7 | 12.1 | 35.7 | 46.6 | 6.6 min |
| ff_cold | 21.5 | 218.1 | 8.5 | 44.6 | 41.3 | 5.6 min |
| ff_hot | 17.3 | 245.3 | 6.3 | 28.5 | 40.8 | 5.6 min |

That is about 29 CPU minutes for the five corners. A second run of tt, ss_cold and ss_hot, three at once, gave the same figures in 5.1, 5.3 and 5.1 minutes. The bench's `minutes` is 20, three times the slowest corner, for a loaded machine. The planted fault tests/faults/cca_core_clock_order.patch reruns the bench at every corner (5.7 minutes at tt).

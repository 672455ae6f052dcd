# CCA open-loop gain and headroom below the review's budget

## What happened

The new DC bench (cca_dc) holds the amplifier alone in DC feedback, inputs tied to the crossed outputs as through the DC path, and reads the open-loop gain as 1/(1 + A0) from a `tf` analysis. It then sweeps the differential output to ±0.5 V (0.40 ± 0.25 V a side) and reads Vds minus Vdsat (PSP's `vdss`) of every signal-path device. The first-cut amplifier misses both figures of the review at every corner:

| Corner | a0_db | sat_margin_mv | Device | Output CM (V) |
|---|---|---|---|---|
| tt | 75.36 | -56.1 | MP2 | 0.449 |
| ss_cold | 80.05 | -40.0 | MP2 | 0.406 |
| ss_hot | 70.82 | -97.9 | MP2 | 0.472 |
| ff_cold | 79.36 | -43.5 | MP2 | 0.445 |
| ff_hot | 56.81 | -127.7 | MNC1 | 0.492 |

Figures from the schematic, `signoff sim signoff/nanchop.toml cca_dc --corner C`. The review asks for 90 dB and 50 mV.

## Cause

Estimated from the device operating points at tt, the gain splits into about 50 dB in the folded cascode and 20 to 25 dB in the output stage.

- The output NMOS (MON, 10/0.5 um at 100 uA) has a large output conductance, so the second stage gives a gain below 20. At the low full-scale output (0.15 V) it also drops into triode, because the PMOS source above it is a fixed 100 uA at DC.
- The fold node sees the output conductance of the CMFB sinks (MC), and the short NMOS cascode (L = 0.5 um) multiplies it by less than 20.
- The stack under the first-stage output (MON's gate) has no room. MON's Vgs sets that node near 0.45 V, and the NMOS cascode and the fold sinks share it. At quiescent the top fold sources (MP) are already in triode, and at ff_hot the NMOS cascode is too, where the gain falls furthest.
- The cascode bias vcn comes from an IR drop on rppd that grows with the bias current at hot corners, while MON's Vgs falls.

The CMFB's own offset (output common mode 0.449 V at tt and 0.492 V at ff_hot in the table) comes mostly from ratio errors in its mirror. The CMFB diode (MCD1) sits at a Vds near 0.39 V and the sinks it drives (MC) near 0.25 V, and the two use different finger widths, so the sink current falls short of the drawn ratio. With a CMFB transconductance of about 40 uS, a few microamps of error become tens of millivolts.

## Direction

A study on scratch copies of the netlist (not in the repository) showed what helps and what does not:

- Matching finger widths in every mirror (MCD1 against MC, MB8 against MP, MB2 against MN) and a cascode on the CMFB diode at the fold node's Vds moved the output common mode much closer to VCM_CCA at every corner.
- Driving the output PMOS directly from the first stage and biasing the output NMOS as an AC-coupled source frees the fold stack (the first-stage output then sits a PMOS Vsg below vdd), but the gain does not reach 90 dB, because the output NMOS's conductance still sets the second stage.
- 90 dB at ff_hot with 50 mV of margin at 0.15 V needs more than sizing: a gain-boosted (regulated) cascode on the fold node, or an output stage whose DC current falls at the low output, so that the output device can be long.

None of this is in the schematic yet, so DR-14 stays open.

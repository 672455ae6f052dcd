# Crossed corners

The locked corners pair slow transistors with the low supply and wcs passives, and fast transistors with the high supply and bcs passives. The specification's ranges also allow the crossings below, so we ran each block's shortest bench once at each of them, outside CI. The locked corners stay as they are.

| Name | Transistors | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.26 V | -40 C | wcs |
| ff_hot_lv | ff | 1.14 V | 85 C | bcs |
| tt_wcs | tt | 1.20 V | 27 C | wcs |
| tt_bcs | tt | 1.20 V | 27 C | bcs |
| sf | sf | 1.20 V | 27 C | typ |
| fs | fs | 1.20 V | 27 C | typ |

The runs used a scratch configuration that includes signoff/nanchop.toml and adds these six corners, one bench at one corner at a time (`signoff sim CONFIG BENCH --corner NAME`). The DC-path leak ran as the leak deck of cca_gain alone (`benches/cca_gain.py --no-gain --jobs 1`). Every figure is from the schematic, with the regulated-cascode amplifier, the NMOS input chopper and the short-ended DC-path segments.

## Results

| Block, bench | Figure | Range over the six crossings | Worst crossing | Limit |
|---|---|---|---|---|
| bias, bias_startup | start_us (enable, and 50 us supply ramp) | 0.068 to 0.113 (0 on the ramp) | ss_cold_hv | at most 5 |
| bias, bias_startup | vcm_v | 0.379 to 0.419 | ff_hot_lv, ss_cold_hv | |
| ota, int1_loop | dm / cm margin (deg) | 82.1 to 84.9 / 68.8 to 82.0 | ss_cold_hv / ff_hot_lv | 60 / 45 |
| ota, int2_loop | dm / cm margin (deg) | 101.3 to 110.2 / 49.9 to 52.7 | ss_cold_hv / tt_bcs | 60 / 45 |
| strongarm, strongarm_decide | wrong decisions at 5 to 50 mV | 0 of 12 | | 0 |
| cca_amp, cca_dc | a0_db | 95.6 to 103.2 | ff_hot_lv | at least 90 |
| cca_amp, cca_dc | sat_margin_mv (output NMOS) | -38.8 to 67.3 | ff_hot_lv | at least 50 |
| cca_amp, cca_rails | output common mode minus vcm, from either rail (mV) | 0.7 to 5.6 | tt_bcs | |
| cca_core, cca_ac | f3db_mhz | 9.37 to 13.48 | tt_wcs | at least 6 |
| cca_core, cca_loop | dm / cm margin (deg) | 93.1 to 96.7 / 47.7 to 61.7 | tt_bcs / ff_hot_lv | 60 / 45 |
| dc_path, leak | leak_delta_ns against tt | -1.10 to +1.25 | ss_cold_hv, ff_hot_lv | within 1.5 |

The comparator bench was also run at the five locked corners, with no wrong decision.

## What failed

No block stopped working and no locked row was missed at a crossing.

- The saturation margin of the output NMOS at the 0.15 V low full-scale output misses its 50 mV at five of the six crossings, as it does at tt, ss_hot and ff_hot. The worst is ff_hot_lv at -38.8 mV, where the low supply puts the output common mode at 0.384 V and the swing lower still. Only ss_cold_hv keeps it (67.3 mV). The row is on signoff/pending with its cause.
- The common-mode shift that the DC-path charge causes reaches -45.8 mV at ss_cold_hv and +12.7 mV at ff_hot_lv, inside the spread of the locked corners (-144 to +91 mV). It is open (doc/failure-cca-dc-path-charge.md).

cca_noise, cca_settle, cca_offset, the gain records and the conversion were not run at the crossings.

## Comparator decisions and the simulator's tolerance

The comparator had no bench of its own, so benches/strongarm_decide.sp drives the StrongARM and its latch as the modulator does, through 10 kOhm into 1.2 pF, with +-20, +-10, +-5 and +-50 mV at a 0.40 V common mode and +-20 mV at 0.30 V and 0.50 V. Under the configuration's reltol of 1e-3 it decided up to 2 of the 4 inputs of 10 mV and less wrongly at seven of the eleven corners (tt among them), while every input of 20 mV and more was right. The latch sat at its balanced point for about 4 ns, and the integration error rather than the input decided. A larger reset device looked like a fix at tt, but the errors came back at ff_hot_lv and sf. With reltol 1e-5 and a 0.2 ns step limit every decision was right at all eleven corners, so the deck now runs at that tolerance. The conversion deck still runs at 1e-3, where inputs of about 10 mV and less at the quantizer are decided by integration error, which acts as extra quantization noise that the loop shapes.

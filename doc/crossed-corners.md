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

Both runs used a scratch configuration that includes signoff/nanchop.toml and adds these six corners (`signoff sim CONFIG BENCH --corner NAMES`). The DC-path leak ran as the leak deck of cca_gain alone (`benches/cca_gain.py --no-gain --jobs 1`).

## Results on the present circuit

These runs are of the circuit as it stands: the CCA core from its merged extracted netlist, the leak deck with its own tolerances, and the StrongARM with 14 fF on its latch nodes. The configuration was a scratch file that includes signoff/nanchop.toml and adds the six corners, and each bench ran once at each crossing (`signoff sim CONFIG BENCH --corner NAMES`). The integrator loops ran before the DAC release change of the modulator, which does not reach their benches' circuit. bias_startup's post script takes its expected current from a table of the locked corners, so for these runs a scratch copy took each crossing's from the locked corner with the same transistors and temperature (tt for tt_wcs, tt_bcs, sf and fs).

| Block, bench | Figure | Range over the six crossings | Worst crossing | Limit |
|---|---|---|---|---|
| bias, bias_startup | start_us (enable, and 50 us supply ramp) | 0.069 to 0.147 (0 on the ramp) | ff_hot_lv | at most 5 |
| bias, bias_startup | final current against the locked corner's | -1.1 to +1.9% at ss_cold_hv, ff_hot_lv, sf and fs; -11.7% at tt_wcs, +15.0% at tt_bcs | tt_bcs | within 30% |
| bias, bias_startup | vcm_v | 0.379 to 0.419 | ff_hot_lv, ss_cold_hv | |
| ota, int1_loop | dm / cm margin (deg) | 82.31 to 84.64 / 64.81 to 67.79 | ss_cold_hv / ff_hot_lv | 60 / 45 |
| ota, int2_loop | dm / cm margin (deg) | 101.23 to 106.96 / 51.13 to 53.64 | ss_cold_hv / ff_hot_lv | 60 / 45 |
| strongarm, strongarm_decide | wrong decisions at 5 to 50 mV | 0 of 12 | | 0 |
| cca_amp, cca_dc | a0_db | 95.64 to 103.2 | ff_hot_lv | at least 90 |
| cca_amp, cca_dc | full-scale incremental gain (dB) | 87.23 to 102.86 | ff_hot_lv | at least 80 |
| cca_amp, cca_dc | sat_margin_mv (output NMOS) | -41.3 to 63.8 | ff_hot_lv | at least 50 |
| cca_core, cca_rails | return error (mV) | 0.28 to 0.378 | tt_bcs | at most 10 |
| cca_core, cca_ac | f3db_mhz | 9.019 to 12.868 | tt_wcs | at least 6 |
| cca_core, cca_loop | dm / cm margin (deg) | 90.72 to 94.5 / 49.17 to 63.69 | tt_bcs / ff_hot_lv | 60 / 45 |
| dc_path, leak | leak_delta_ns against tt | -0.611 to +0.897 | ff_hot_lv | within 1.5 |

The bias current of tt_wcs and tt_bcs follows the resistor corner (8.57 and 11.17 uA), so the 2% settling test against tt's current does not apply there. The loop started in 0.10 us at both, and the final current stayed within the 30% that the row allows. The leak deck put the steady common-mode shift at -54.8 to -74.2 mV over the crossings.

No block stopped working and no locked row was missed at a crossing. The saturation margin of the output NMOS misses its 50 mV at five of the six crossings (worst ff_hot_lv, -41.3 mV), as it does at four of the locked corners, and stays on signoff/pending with its cause. strongarm_decide was also run at the five locked corners with the new latch capacitance, with no wrong decision.

cca_noise, cca_settle, cca_offset, the gain records and the conversion were not run at the crossings.

The StrongARM's latch capacitance was later raised from 14 to 27 fF a side, and its hold now also follows run (doc/failure-conversion-timestep.md). strongarm_decide was run again on that circuit at the six crossings (`signoff sim` of the scratch configuration) and at the five locked corners, with no wrong decision at any of them.

INT1's OTA now carries the 168 fF neutralization of its chop leak (doc/failure-mod-int1-chop-leak.md). int1_loop was run again on that circuit at the six crossings (`signoff sim` of the scratch configuration, schematic of ota): dm margin 78.69 to 81.56 deg (worst ss_cold_hv), cm margin 65.21 to 67.99 deg (worst ff_hot_lv), against 60 and 45.

## First run

The first run was of the schematic with the regulated-cascode amplifier, the NMOS input chopper and the short-ended DC-path segments, and the leak deck at the configuration's tolerances.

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

### What failed in the first run

No block stopped working and no locked row was missed at a crossing.

- The saturation margin of the output NMOS at the 0.15 V low full-scale output misses its 50 mV at five of the six crossings, as it does at tt, ss_hot and ff_hot. The worst is ff_hot_lv at -38.8 mV, where the low supply puts the output common mode at 0.384 V and the swing lower still. Only ss_cold_hv keeps it (67.3 mV). The row is on signoff/pending with its cause.
- The common-mode shift that the DC-path charge causes reaches -45.8 mV at ss_cold_hv and +12.7 mV at ff_hot_lv, inside the spread of the locked corners (-144 to +91 mV). It is open (doc/failure-cca-dc-path-charge.md).

## Comparator decisions and the simulator's tolerance

The comparator had no bench of its own, so benches/strongarm_decide.sp drives the StrongARM and its latch as the modulator does, through 10 kOhm into 1.2 pF, with +-20, +-10, +-5 and +-50 mV at a 0.40 V common mode and +-20 mV at 0.30 V and 0.50 V. Under the configuration's reltol of 1e-3 it decided up to 2 of the 4 inputs of 10 mV and less wrongly at seven of the eleven corners (tt among them), while every input of 20 mV and more was right. The latch sat at its balanced point for about 4 ns, and the integration error rather than the input decided. A larger reset device looked like a fix at tt, but the errors came back at ff_hot_lv and sf. With reltol 1e-5 and a 0.2 ns step limit every decision was right at all eleven corners, so the deck now runs at that tolerance. The conversion deck still runs at 1e-3, where inputs of about 10 mV and less at the quantizer are decided by integration error, which acts as extra quantization noise that the loop shapes.

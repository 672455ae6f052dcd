# CCA small-signal benches without an operating point at ss_cold

## What happened

cca_ac, cca_noise and cca_loop stopped at their time limit at ss_cold with the DC path closed. Newton, gmin stepping and source stepping all failed, and ngspice's transient fallback then ran until the limit. The same happens to the amplifier alone with its inputs tied to its crossed outputs, so the trouble is in the amplifier and its bias, not in the switches of the core.

We tried two ways of taking the point from a transient inside one deck, and neither worked:

- `optran` with Newton and stepping skipped, every source at full value from the first point, stopped with 'timestep too small' at the first time point (trouble reported at the shunt node).
- `optran` with its supply ramp ran past the limit. The transient operating point also evaluates every time-dependent source at t = 0, so a deck cannot give it an enable edge.

## Cause

A start from uic with the bias already enabled does not converge at its first time point. The settling benches (cca_settle) do not meet this, because they wake the macro with an enable edge 20 ns in.

## Fix

The three benches now run through benches/settled.py. It runs the bench's own circuit twice:

1. A transient from uic, with the enable rising 20 ns in (cca_levels takes its enable from a source whose DC value is vdd and whose transient steps at 20 ns), for 400 us, so that the virtual grounds settle through the DC path. It writes the last point of every circuit node.
2. The bench's own analyses, with a `.nodeset` on every one of those nodes. Newton then converges at once at every corner, ss_cold included.

Each bench prints the operating point of its virtual grounds, outputs and tail beside the transient's last point (`op_*_v`, `tran_*_v`) and the largest difference (`op_tran_max_mv`). With 200 us of settling the virtual grounds were still 10.9 mV short at ss_cold (`signoff sim signoff/nanchop.toml cca_ac --corner ss_cold`, schematic), so the transient runs 400 us.

| Corner | f3db_mhz | density_nv | op_tran_max_mv |
|---|---|---|---|
| tt | 9.58 | 16.36 | 0.01 |
| ss_cold | 8.11 | 14.25 | 0.39 |
| ss_hot | 8.00 | 17.86 | 0.09 |
| ff_cold | 11.64 | 14.56 | 0.00 |
| ff_hot | 11.62 | 18.33 | 0.00 |

Figures from the schematic, `signoff sim signoff/nanchop.toml cca_ac --corner C` and the same for cca_noise (op_tran_max_mv is the same in both). cca_loop and cca_dc use the same runner. cca_dc needed one more change: its enable reaches the amplifier through 1 kOhm instead of a kit buffer, because the buffer's internal node stopped the settling transient at ss_cold with 'timestep too small' 0.62 us in. ngspice also crashes in `tf` once nodesets are given, so cca_dc reads its gain from a 1 Hz ac point.

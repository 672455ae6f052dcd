# Rail test that never started from vdd

## What failed

The first cca_rails started one copy of the loaded core with its outputs and virtual grounds at vdd and woke the amplifier 20 ns in. The output pull-downs act while en is low, so the outputs were near 0 V before the amplifier woke, and the start from vdd, where a second state with the pair cut off would show, was never tested. No row used the bench, so CI did not run it.

## Fix

cca_rails now disturbs a running amplifier. It is a command bench through benches/settled.py: a 400 us settling transient of the loaded core with the DC path closed gives the .nodeset, and the operating point must lie within 10 mV of the transient's last point. The rail test then starts its own transient from that point with the amplifier enabled. Kit switches on the amplifier's own outputs (ap, an), driven from kit cells, pull both outputs to vdd for 100 ns at 1 us and to vss for 100 ns at 4 us. During the pull to vdd the virtual grounds rise by about 0.12 V and the input pair is cut off.

The post script (meas/rails.py) reads the output common mode against the bias cell's vcm, and the differential output, 2 us after each release, and subtracts their means over the 0.5 us before that pull began. The largest of the four changes is the row cca_rail_return, at most 10 mV. A second state would leave the outputs hundreds of millivolts away.

## Figures

Schematic core, `signoff sim signoff/nanchop.toml cca_rails --corner C`, 30 to 42 s a run:

| Corner | Outputs reached, vdd / vss pull (V) | Settled output CM minus vcm (mV) | CM change 2 us after release, vdd / vss pull (mV) | Differential change (mV) | cca_rail_return (mV) |
|---|---|---|---|---|---|
| tt | 1.133 / 0.029 | 1.13 | +0.241 / -0.361 | 0.000 | 0.361 |
| ss_cold | 1.036 / 0.028 | 9.03 | +0.149 / -0.215 | 0.000 | 0.215 |
| ss_hot | 1.058 / 0.024 | 13.02 | +0.243 / -0.276 | 0.000 | 0.276 |
| ff_cold | 1.210 / 0.037 | -10.62 | +0.242 / -0.477 | 0.000 | 0.477 |
| ff_hot | 1.217 / 0.034 | -3.98 | +0.317 / -0.456 | 0.000 | 0.456 |

The settled common mode agrees with the 200 us ends of the first bench within 1.1 mV at every corner. At tt the virtual-ground common mode is left about 0.3 to 0.5 mV away after each pull, and only the DC path restores it, with its 30 to 50 us time constant.

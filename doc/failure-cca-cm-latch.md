# CCA common-mode latch at ss_hot

## What happened

With the bias cell in place of the testbench current source, the loop testbench found no operating point at ss_hot by Newton or gmin stepping. Source stepping then settled in a second state, with both amplifier outputs at 1.08 V, the virtual grounds with them through the DC path, the input pair cut off (tail at vdd) and the CMFB gate (cmg) at 7 mV. Nodesets at 0.40 V on the virtual grounds, the outputs and the CMFB nets did not move it. The differential reset margin and both common-mode margins were then unmeasurable.

## Cause

While the DC path or the reset is closed, the output common mode sets the common mode of the virtual grounds, and so the current that the PMOS input pair delivers to the folding nodes. A rise of the output common mode cuts the pair current, the fixed fold sinks (MN1, MN2) pull the cascode nodes (x1, x2) down, and the output rises further. This local common-mode loop is positive. The CMFB can only take its own sink current (MC1, MC2) down to zero, so once the pair is off, the PMOS fold sources (MP1, MP2, 30 uA nominal) are left against the fixed sinks (25 uA nominal). At ss_hot the PMOS sources have only 0.35 V across them under the cascodes and deliver no more than the sinks take, so x stays at 0.39 V, the output NMOS stays off and the state holds.

In the product, power-down pulls the outputs and virtual grounds to vss, so the wake-up does not enter this state (cca_settle). A disturbance that drives the output common mode high while the DC path or reset is closed can.

## Fix

The fixed fold sinks must be clearly weaker than the fold sources, so that with the pair off and the CMFB at its limit the cascode nodes rise. In a scratch copy of the amplifier, MN1 and MN2 at 4 um (about 13 uA) with MC1 and MC2 at 14.6 um (the CMFB diode keeps about 20 uA at balance) give the normal operating point at ss_hot, with differential margins of 85.2 degrees (normal) and 80.8 degrees (reset) at 7.1 MHz. The first cut's cell took this change. The regulated-cascode amplifier that replaced it has its own sizes (doc/failure-cca-open-loop-gain.md), and cca_rails shows that it keeps one operating point: started with its outputs and virtual grounds at vdd (pair cut off) or at vss, the loaded core ends at the same output common mode at every corner.

## Still open

The common-mode return ratio at the CMFB gate is negative at low frequency, because held at its gate the loop left through the DC path and the pair is positive. That is the expected reading of a break inside a plant with a positive local loop, not a second state. The margin is now taken on the whole common-mode loop, broken inside cca_amp at its output node (doc/failure-cca-cm-loop.md).

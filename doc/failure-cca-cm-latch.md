# CCA common-mode latch at ss_hot

## What happened

With the bias cell in place of the testbench current source, the loop testbench found no operating point at ss_hot by Newton or gmin stepping. Source stepping then settled in a second state, with both amplifier outputs at 1.08 V, the virtual grounds with them through the DC path, the input pair cut off (tail at vdd) and the CMFB gate (cmg) at 7 mV. Nodesets at 0.40 V on the virtual grounds, the outputs and the CMFB nets did not move it. The differential reset margin and both common-mode margins were then unmeasurable.

## Cause

While the DC path or the reset is closed, the output common mode sets the common mode of the virtual grounds, and so the current that the PMOS input pair delivers to the folding nodes. A rise of the output common mode cuts the pair current, the fixed fold sinks (MN1, MN2) pull the cascode nodes (x1, x2) down, and the output rises further. This local common-mode loop is positive. The CMFB can only take its own sink current (MC1, MC2) down to zero, so once the pair is off, the PMOS fold sources (MP1, MP2, 30 uA nominal) are left against the fixed sinks (25 uA nominal). At ss_hot the PMOS sources have only 0.35 V across them under the cascodes and deliver no more than the sinks take, so x stays at 0.39 V, the output NMOS stays off and the state holds.

In the product, power-down pulls the outputs and virtual grounds to vss, so the wake-up does not enter this state (cca_settle). A disturbance that drives the output common mode high while the DC path or reset is closed can.

## Fix

The fixed fold sinks must be clearly weaker than the fold sources, so that with the pair off and the CMFB at its limit the cascode nodes rise. In a scratch copy of the amplifier, MN1 and MN2 at 4 um (about 13 uA) with MC1 and MC2 at 14.6 um (the CMFB diode keeps about 20 uA at balance) give the normal operating point at ss_hot, with differential margins of 85.2 degrees (normal) and 80.8 degrees (reset) at 7.1 MHz. The amplifier's cell (cells/cca_amp.sch) carries the change, which has not been made yet. The noise, gain and CMFB margin must be rerun after it.

## Still open

The common-mode return ratio at the CMFB gate stays negative below about 30 kHz, at tt (-16 at 1 kHz) and with the fold change at ss_hot (-10). This is the same positive loop seen as a small signal. With the CMFB broken, the loop from the outputs through the DC path, the virtual grounds and the input pair back to the outputs has a gain above one, so the plant seen from the CMFB gate has a right-half-plane pole. The closed loop is stable (one counterclockwise encirclement of -1, and the transient testbenches settle), but a phase margin is not defined for such a return ratio, so cm_margin_deg and cm_margin_reset_deg are not reported. A tail four times longer at the same W/L did not reduce it (-15 at 1 kHz), so the pair's sensitivity to its input common mode has a cause beyond the tail's output conductance, which must be found before the loop can be removed.

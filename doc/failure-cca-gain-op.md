# Gain testbench without an operating point at ss_cold

## What happened

The gain record at ss_cold stopped before the first time point. Newton, gmin stepping and source stepping failed, and the transient operating point then failed with "timestep too small" on a clock buffer node.

## Cause

With vdd at 1.14 V and the clocks, latch and reset logic all at their start values, the circuit has no easy DC solution for ngspice at ss_cold. The same testbench converges at tt.

## Fix

The gain and offset records start from `uic`, as the settling testbench already did. Every node starts at 0 V with cca_reset asserted, which is the power-down state the macro really wakes from, so the record begins with the virtual grounds and outputs approaching 0.40 V from below. The leak run has no such trouble and keeps its operating point, because it needs its segments equalised before the decay starts.

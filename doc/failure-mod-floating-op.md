# Modulator operating point with floating sampling capacitors

## What failed

The first modulator_dc run stopped before the transient started. Dynamic gmin stepping, true gmin stepping and source stepping all failed, the transient operating point ended with "timestep too small", and every node voltage in the log was nan.

## Cause

At time zero run is low, so every gated clock is low. The sampling, integrating and DAC switches of both integrators are open at the same time, and the plates of Cs1 and Cs2 connect only to capacitors and to the junctions of off switches. The matrix is then close to singular.

## Fix

The deck sets `.option rshunt=1e12`, which puts 1 TOhm from every node to ground. At 0.5 V that is 0.5 pA, which moves a 0.5 pF plate by less than 1 uV in a 390 ns cycle. The conversion testbench of the whole macro will need the same option, because it starts with the same clock state.

# Wide single-finger PMOS read a higher threshold

## What happened

A sizing sweep of the input pair with single-finger devices (40 um and 64 um wide) at ss_cold needed 0.70 V of source-gate voltage for 20 uA. With the common mode at 0.40 V and 1.14 V of supply, that leaves no room for the tail.

## Cause

The kit's PSP models give wide single fingers a markedly higher threshold. The same 64 um PMOS at 20 uA and ss_cold needs 0.70 V with one finger and 0.49 V with four 16 um fingers.

## Fix

Every device in the CCA uses fingers of 10 um or less (`ng` set accordingly). The input pair is four devices of 64 um in eight fingers each, and the tail keeps about 0.24 V at ss_cold.

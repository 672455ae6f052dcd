# Bias start-up stalled during a supply ramp

## Design

The start-up must not leave the beta multiplier in its zero-current state and must draw no current once the loop runs. The loop's own current is turned into a rail-to-rail flag. Mrun, a small PMOS on vp, pulls the node live to vdd as soon as the loop carries current, and nothing else loads live except the off-state leakage of Mlive, which also clears it in power-down. A CMOS inverter turns live into kick_g, and Mst, in series with the enable device Men, pulls vp low while kick_g is high. Once the loop runs, live is at vdd and kick_g at vss, so no device in the start-up carries current.

The start-up is needed. With Mst removed, the loop released by en stayed at 6 pA for 30 us at ss_cold, and at tt it was still at 1 nA 5 us after the edge.

## What failed

In the first version of this circuit live had no capacitor of its own. During a 50 us supply ramp at ss_cold the sink current was still 0.7 nA at the end of the ramp. The drain junction of Mrun sits in the n-well on vdd, so live was lifted with the supply, and the inverter held kick_g low before the loop had started. Leakage at -40 C is far too small to pull live back down.

## Fix

Clive (96 fF, live to vss) holds live low while vdd rises, and Ckick (96 fF, kick_g to vdd) lifts kick_g with the supply. With both in place the sink current is within 2% at the end of the ramp at every corner, and at ss_cold, tt and ff_hot the loop also starts during a 5 ms ramp.

## Kick strength

Mst was first 2u/0.13u. Pulling vp to vss that hard turns every PMOS of the core fully on for a few nanoseconds. With a 100 ns edge on en at ss_cold, ngspice stopped with "timestep too small" at the internal node of the kit buffer that drives en. This is a numerical failure that depends on where the time steps fall (the same edge written as 1u+100n ran through), so the change is not a proof. We made the kick milder anyway, and Mst is now 0.5u/0.5u. The run goes through at all five corners with that edge, and the start-up time is unchanged at 0.08 to 0.11 us.

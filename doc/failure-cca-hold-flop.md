# Reset hold flip-flop stuck in static testbenches

## What happened

The AC testbench gave a band gain near zero at ss_cold, ss_hot and ff_cold, and a normal gain of 9.9 at tt.

## Cause

The input chopper was parked on inn by a kit flip-flop clocked by chop that stretched cca_reset to the next rising chop edge. With the clocks standing still, the operating point left the flip-flop in an arbitrary state, so at some corners the chopper stayed parked and both Cin input plates sat on inn.

## Fix

The flip-flop was replaced by a kit latch (sg13g2_dlhq_1) that is transparent while chop is high. It still holds cca_reset through the chop-low half in which the reset opens and releases at the next rising chop edge, and it has no hidden state when chop is held high.

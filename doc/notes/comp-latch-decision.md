# Skip comparator decided by its own mismatch

## What went wrong

In the first mismatch run of the regulation bench (tt, 100 uA, 8 samples), two samples held SKIP high for the whole run with VNEG at ground and TRIP at +0.8 V. The comparator run alone over 8 mismatch draws, TRIP held at +0.8 V, gave a skip output that was high in half of the draws.

## Cause

The clocked stage integrated the preamplifier's outputs onto two nodes, and each node released one side of a latch as it rose. Both nodes charged to the rail within about 100 ps, nearly together, because the integrating stage's own tail limited both sides. The NMOS latch switched on at the same moment and resolved before either side was released, so its own mismatch decided.

A second fault hid behind the first. The first rework named a latch node RB, which already named the bias resistor node, and the two nets were joined.

## Fix

The clocked stage is now a StrongARM latch with PMOS inputs, which suit the preamplifier outputs between VSS and 0.4 V. The input pair steers the regeneration until it completes. Inverters restore the old output sense, so the set-reset latch behind it is unchanged. Over the same 8 draws the comparator stayed low with TRIP at +0.8 V once its bias had settled, and every draw switched at the same point of a TRIP ramp.

For the first few hundred nanoseconds after enable, before the preamplifier bias settles, the decision is still random. The pump then skips a few cycles at most, which only delays start-up.

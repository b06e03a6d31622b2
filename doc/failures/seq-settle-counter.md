# Settle counter left part-filled

## What failed

With SETTLE_EDGES above 1, a burst shorter than the settling time left the settle counter part-filled once the clock gate closed, so the next burst released the driver early.

## Cause

The clock gate's run term was EN or DRV_EN only, so nothing clocked the counter back to zero after EN fell.

## Fix

A part-filled counter also keeps the clock running (`counting` is in the run term) until an edge with BIAS_EN low has cleared it. With the default of one edge there is no counter.

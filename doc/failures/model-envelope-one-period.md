# Model bench stopped on a fast envelope

## What failed

With the planted tank inductor fault, the model bench at fast_hot stopped with "envelope time constant 0 ns is not positive", so the fault run of the row `model_pout` gave no value there and signoff did not count the fault as caught (first `signoff run` of the model, commit d73ee38).

## Cause

The rise is fitted through the times where the per-period output reaches half and 1 dB below its settled amplitude. In the faulted PA the output is so small and settles so fast that the first carrier period after DRV_EN already holds both, and the two times are equal.

## Fix

When both points fall in one period, the time constant is held at a tenth of a carrier period, the resolution of the per-period powers, and the delay is taken from the half-amplitude time. A test with an envelope settled in its first period covers it.

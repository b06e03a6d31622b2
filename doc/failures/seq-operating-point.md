# No operating point at slow_cold with the latch sequencer

## What failed

With the first form of the latch sequencer (the latch driving BIAS_EN) mapped to cells, ngspice found no operating point for the whole PA at slow_cold: dynamic and true gmin stepping, source stepping and the transient fallback all failed ("Transient op failed, timestep too small") in the pa, wake, reset, pdown and gap benches on the extracted core. Every other corner and crossing converged by dynamic gmin stepping. The sequencer alone converged at slow_cold, and so did the whole PA with any one of its cells changed (the latch gate tied low, the clock gate bypassed, the stop flip-flops without reset), so the failure lay in the search, not in the circuit.

## Cause

The three flip-flops may power up either way, and at the first time point their clock is `idle`, which depends on their own outputs. Newton's search from an unknown state found no way through this loop next to the bias and driver rails, which are only weakly defined while BIAS_EN is low.

## Fix

`scripts/synth_seq.tcl` ends the sequencer's subcircuit with a `.nodeset` that starts the search with every flip-flop output at 0 V. A nodeset only steers the operating point's search, and no device changes. With it the operating point of the pa, wake, reset, pdown, model and gap benches converges by dynamic gmin stepping at typ, slow_hot, slow_cold, fast_hot and all five crossings, on the schematic and on the extracted core. That includes the wake bench at slow_cold on the extracted core and the pa bench at slow_cold on the schematic, which had needed the transient fallback with the first sequencer. The final sequencer (BIAS_EN from an AND2, see `seq-bias-edge.md`) converges the same way without the nodeset too. The nodeset stays, because the search was shown to turn on a single cell of the sequencer.

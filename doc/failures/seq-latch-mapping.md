# Synthesis folds the bias latch's reset into its gate

## What failed

Written as a latch whose reset is EN and RST_N (the first form of the fix in `seq-en-gap.md`, with the latch driving BIAS_EN), it came out of Yosys as a plain `sg13g2_dlhq_1` with D = EN & RST_N and GATE = idle | !(EN & RST_N). When EN rises while the latch is meant to stay closed, GATE falls and D rises at the same moment, and the latch can take the new D: BIAS_EN would rise over a DRV_EN that is still set. In the same run abc built the clock gate as `sg13g2_nand2b_1` with CLK on its inverted input, whose inverter toggles in power-down (the fault of `seq-clock-inverter.md` again).

## Cause

Yosys infers a latch with an enable and data only, and opt_dff did not turn the reset term into the latch's reset pin. abc is free to restructure `CLK | idle` once `idle` is shared with the latch.

## Fix

The RTL places the kit's latch with reset (`sg13g2_dlhrq_1`, D tied high, GATE on `idle`, RESET_B on its release term) and the kit's `sg13g2_or2_1` as the clock gate, under `ifdef SYNTHESIS`. Icarus simulates the behavioural form of both. `scripts/synth_seq.tcl` reads the kit's Liberty as black boxes first and stops unless the netlist holds exactly one latch, the placed one.

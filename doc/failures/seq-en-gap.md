# EN gap restarts the drive before the bias

## What failed

The first sequencer sampled BIAS_EN (EN and RST_N) only on the rising edges of its gated clock, and cleared DRV_EN on the second edge that saw it low. An EN gap that held one rising edge, a glitch that held none, or a reset shorter than two edges left DRV_EN set, so the bias and the driver rail came back with the carrier already released. A reset with CLK stopped, or a short one from power-up, left DRV_EN at its power-up value, and the next EN started the drive together with the bias. Its testbench worked out the expected DRV_EN with the same edge sampling, so it passed these cases.

With the testbench's reference rewritten from the sequencing rule, the first sequencer gave 5157 failures in one run of `seq_tb` (seed 1), 601 of them BIAS_EN rising with DRV_EN high, and 87 rising edges of gclk without a CLK edge, from EN changing while CLK was low.

## Cause

Nothing remembered a fall of BIAS_EN between two clock edges, and nothing held the bias off while DRV_EN was still set.

## Fix

BIAS_EN is now EN through one AND2, gated by RST_N and by `allow`, the output of a latch with reset (`sg13g2_dlhrq_1`, D tied high). The latch's gate is `idle`, which is high only once the stop has been counted and DRV_EN is low. Its reset is released while EN and RST_N are both high or while the sequencer is idle, so EN or RST_N low at any other time clears `allow` at once, and it stays clear until the sequencer is idle again. A bias that goes off therefore stays off until DRV_EN has fallen. In idle the latch is open, so EN rising raises BIAS_EN through the AND2 alone, as before.

Two flip-flops count the stop. Both are held clear while BIAS_EN is high, so any fall of the bias, however short and wherever it lies between edges, is counted from the next edge. The second of them marks the stop as done on the same edge that clears DRV_EN. If EN is back high by then, the bias comes on right after that edge and DRV_EN one edge later. `idle` is also the clock gate's enable, and it rises only on a clock edge, so every rising edge of gclk is one of CLK. DRV_EN keeps no reset, because a reset in a burst must leave the soft stop to the clock.

The testbench compares both outputs after every event with a reference written from the rule, over directed gaps of one, two and three edges, glitches with no edge, short resets, resets with the clock stopped and the clock stopped in a burst, besides random bursts. The reset test starts from every power-up state of the flip-flops, with the clock running or stopped at either level and resets short or long. `make seq_bench` gives 0 failures on the new RTL.

# Park margin moved by the bias enable's edge

## What failed

With BIAS_EN taken from the latch of the new sequencer, the park margin of the wake bench at slow_hot on the extracted core rose from 79.4 to 80.8 mV, outside the plan's window of 20 to 80 mV, which had been met with about 1 mV to spare at each end. Pout, the wake-up time and the drain peaks did not move.

## Cause

The park margin is read at DRV_EN's first rise, while VB is still rising with its time constant of about 6 ns, so it follows the time at which BIAS_EN switches the bias on. EN reached BIAS_EN through more stages than the AND2 of the first sequencer, and at ss, 85 C and 1.14 V the extra delay lowered VB at the first drive edge by 1.4 mV. DRV_EN rose within 20 ps of its old time.

## Fix

EN reaches BIAS_EN through one placed `sg13g2_and2_1`, whose other input carries RST_N and the latch's output, so EN's path is the one that the park voltage was centred with. Attempts, all from `GOOLARK_NETLIST=extracted tclsh scripts/bench.tcl wake CORNER`:

| BIAS_EN driven by | slow_hot | fast_hot |
|---|---|---|
| AND2 of EN and RST_N (first sequencer, commit a3b486c) | 79.4 mV | 21.1 mV |
| the latch's Q | 80.8 mV | |
| NAND3 of EN, RST_N and the latch, then an inverter (synthesis left free) | 80.6 mV | 21.2 mV |
| placed AND2 of EN and RST_N with the latch (commit 0102529) | 79.5 mV | 21.1 mV |

The flow's resizer makes the routed BIAS_EN much faster (an `sg13g2_and2_2` and an `sg13g2_buf_8` on the 0.77 pF of the header and bias gates), which moves the margin down at every corner. With the routed sequencer (`tclsh scripts/seq_routed.tcl wake CORNER`, extracted core, RTL of commit 0102529) the margin is 20.1 mV at fast_hot, 41.3 mV at typ and 58.0 mV at slow_hot, against 21.1, 43.4 and 79.5 mV with the mapped one. Both stay inside the window, but the fast end keeps only 0.1 mV with the routed sequencer, and the benches of the sign-off simulate the mapped one.

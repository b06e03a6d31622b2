# Boost copies' ground drop outside every run

## What failed

At fast_hot with EN 5 ns after the clock edge (the earliest first drive edge), the park margin on the schematic core was 35.97 mV as drawn in the cells, and 17.61 mV with 1.8 ohm in the nine boost copies' ground, below the plan's 20 mV floor (design review, finding 24). The 1.8 ohm stands for the 20 to 25 mV that the drawing's estimate gave for the farthest copy in the wake window, which no run carried.

## Cause

The boost copies return their current (about 1.2 mA each) through their rows' Metal1 to Metal3 rails and a Metal5 plate to XMAIN's tie. The rails are 4.2 um wide and up to 450 um long. In the wake window the copies set VB together with XMAIN, nine against one, so VB follows their raised ground almost in full, and the window spans the first drive edge. The window cannot simply end before that edge: at slow_hot VB is still about 23 mV below its level in the window 12 ns after BIAS_EN (the core alone, schematic).

## Fix

A TopMetal2 spine runs up from the switch's outer VSS finger, where XMAIN's rail is tied, to both rows, with a 16 um TopMetal2 strip along each row. Every copy drops onto its rail by a via stack over its two tails. At the kit's maximum sheet and via resistance and 85 C the farthest copy's ground now sits 2.1 mV above XMAIN's tie (`doc/layout.md`, section Bias ground and supply).

The extracted core carries that drop. `scripts/pex.tcl` moves the source of the boost copies' two tails (the 18 lv NMOS on the boost ON net) onto a node of its own and ties it to VSS with 0.16 ohm at 27 C (tc1 3.5e-3, 0.19 ohm at 85 C), the farthest copy's drop over the nine copies' current.

We first meant to give the rows' ground its own pin on the core's edge and carry the resistor at the top level, next to RWD and RWS. That does not pass LVS as the rows are drawn. Every copy ties its guard rings to its own VSS rail, and Magic joins every substrate tie into one net with the switch's VSS, so the pin merges with VSS in the extracted netlist while the schematic keeps them apart. A pin would need each copy's guard rings split from its rail. The schematic can't hold the resistor either, since LVS refuses ideal elements, so schematic runs still see no drop.

Park margin with the earliest drive edge, extracted core with the drop carried (`GOOLARK_NETLIST=extracted tclsh scripts/bench.tcl wake CORNER en_delay=5n [seed=N]`, commit 5e4d1fc): 33.4 mV at fast_hot, 34.1 to 35.0 mV for seeds 1 to 4 at fast_hot, 49.2 mV at typ and 66.7 mV at slow_hot. Without the carried resistor, on the window fix of commit 4429382, fast_hot gave 36.0 mV.

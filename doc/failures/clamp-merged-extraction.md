# Extracted clamp merged into one device

## What failed

The extraction wrote the clamp as `w=10u M=40` against one instance of `w=400u ng=40` in the schematic (design review, finding 26). The kit's sg13_hv model adds its gate resistance offset `rgo` (35 ohm) once per instance and divides it by the multiplier, so the extracted clamp had about 0.9 ohm of gate resistance instead of about 35 ohm. Every extracted run since the first drawing saw a faster clamp than the circuit has.

## Cause

`ext2spice merge aggressive` merges every set of parallel fingers, and `scripts/pex.tcl` regrouped only the switch's fingers into the schematic's instances (`switch-merged-extraction.md`).

## Fix

`scripts/pex.tcl` regroups the clamp the same way: its 40 fingers, found in Magic's `.ext` file by their gate on D and their ends on G and VB, become `XCLAMP1 G D VB VSS sg13_hv_nmos w=400u l=0.45u ng=40` with the areas and perimeters summed. The script stops if the fingers do not form exactly one instance of 40, or if Magic's merged line is not found.

On the same layout (commit 1aa1cd9), extracted core with the wire loads, the pa bench gave:

| figure | typ, merged | typ, one instance | slow_hot, merged | slow_hot, one instance |
|---|---|---|---|---|
| Pout | 12.938 dBm | 12.882 dBm | 11.710 dBm | 11.659 dBm |
| drain efficiency | 58.80 % | 57.54 % | 53.74 % | 52.64 % |
| drain at the gate's rising mid-swing | 1.090 V | 1.121 V | 0.766 V | 0.793 V |

The loss is the circuit's, not the extraction's: the clamp's gate is the drain, and 35 ohm in it slows the clamp. It is left to the design of the clamp.

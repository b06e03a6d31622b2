# Extracted switch merged into one device

## What failed

Magic's extraction of pa_core, with parallel devices merged (`ext2spice merge aggressive`), wrote the switch as one device of 300 fingers (`w=10u M=300`). On that netlist the extracted core ran ahead of its own schematic at every corner: at slow_hot the pa bench gave 11.864 dBm, 54.45 % and a drain of 0.696 V at turn-on (`signoff sim signoff/goolark.toml pa --corner slow_hot` on commit a3b486c), against 52.4 % on the schematic.

## Cause

The kit's sg13_hv model adds its gate resistance offset `rgo` (35 ohm) once in every instance, with `mult` dividing it. One device of M=300 has 300 such offsets in parallel, about 0.24 ohm of gate resistance in all, where the schematic's 20 instances of `w=150u ng=15` have about 1.9 ohm. The extracted switch therefore closed faster than the circuit it stands for (see `switch-gate-resistance.md`).

## Fix

`scripts/pex.tcl` regroups the switch fingers from their positions in Magic's `.ext` file into the schematic's instances and writes each as `w=150u l=0.45u ng=15`, with its drain and source areas and perimeters summed over its fingers (30 um² and 166 um each, the same as the kit's own formula for 15 fingers). It fails when the fingers do not fall into exactly the schematic's instances of exactly its finger count, or when Magic's merged line is not found. Every other device stays merged, so the run time is unchanged.

On the layout of commit a3b486c with this extraction, extracted core, `signoff sim signoff/goolark.toml pa --corner C --samples 0`:

| figure | typ, merged | typ, 20 instances | slow_hot, merged | slow_hot, 20 instances |
|---|---|---|---|---|
| Pout | 13.07 dBm | 13.04 dBm | 11.864 dBm | 11.822 dBm |
| drain efficiency | 59.6 % | 58.8 % | 54.45 % | 53.80 % |
| drain at the gate's rising mid-swing (`vd_turnon_v`) | 0.99 V | 1.10 V | 0.696 V | 0.777 V |
| drain at the end of the on-phase (`vd_on_max_v`) | | 0.063 V | | 0.135 V |

The merged figures at typ are from the recorded sign-off run and `make pex` of commit 5d76492 and b5f6a91, with the same layout.

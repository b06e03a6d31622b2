# Floating bias rails in power-down

## What failed

At slow_cold the whole PA had no DC operating point that ngspice could find by gmin or source stepping, so the pa and wake benches started from its transient fallback. In one such start the gated rails of the bias sat at 0.22 V (`vdd_main`) and 0.62 V (`vdd_boost`). The same benches at slow_cold gave the highest drain peaks of the corner runs, so those peaks came from a start that nothing defined.

## Cause

In power-down the two PMOS headers of `pa_bias` are off and nothing else ties `vdd_main` and `vdd_boost` to a rail. Their level is set only by leakage through the headers and into the ten reference copies, which is smallest at -40 C, so the operating-point matrix is nearly singular there.

## Fix

Two 1 um sg13_hv NMOS (`XPDM`, `XPDB`) on `en_b` hold the rails at ground in power-down. They are off while BIAS_EN is high. An operating-point deck of the whole PA in power-down (EN and RST_N low, schematic) then converged by dynamic gmin stepping at every locked corner and crossing, where slow_cold had needed the transient fallback before. The pdown bench at fast_hot (schematic, `tclsh scripts/bench.tcl pdown fast_hot` on commit a5008bb) gives 0.173 uA from both supplies, against 0.169 uA before.

The reader of ngspice logs (`spice::figures`) now prints how each run found its operating point and refuses a run that needed the transient fallback. The corner records list it for every run.

# Switch sources over their electromigration rating

## What failed

In continuous transmit at 0.95 V, fast, 85 C into a VSWR 3:1 antenna, the switch draws up to 61.8 mA on average (load phase 315, `benches/density.sp` on the extracted core). Seven of the eight source lines of an instance serve two fingers and carry 2/15 of it, 0.41 mA, while the kit rates a Metal1 line up to 0.36 um wide at 0.36 mA for 11 years at 105 C (SG13G2 Process Specification, section 2.15). The margin was 0.87 (0.91 at load phase 0, design review, finding 23). The earlier density table used the pa bench into 50 ohm and called the stubs acceptable because bursts are short, but a burst's length is not bounded.

## Cause

The sources were left on Metal1 and reached the guard ring by stubs, so that Metal2 to Metal5 over each device belonged to the drain. Each source line's whole current ran along its 0.3 um Metal1.

## Fix

Each source line has Via1 and a 0.5 um Metal2 strap along 90 % of its finger (`viasrc 90` in the generator, widened in `layout/pa_switch.tcl`), and the straps run past the drain Metal2's ends into a Metal2 comb on the VSS bar. Taken alone the strap carries the line's whole current at a margin of 2.4 on average and 1.6 on RMS, and the Metal1 line carries at most 0.31 of it (`doc/layout.md`, Current density).

The straps put 336 fF more on the drain, nearly all as Metal2 beside the drain's Metal2 lines. A strap of the generator's 0.2 um alone added 270 fF, so little is gained by a narrower one. The shunt MIM was cut from two 18.6 um units to two 15.3 um units (1044 to 707 fF), which keeps the drain node at 1746 fF of wiring and MIM. With the clamp extracted as before, the pa bench on the extracted core gave 12.938 dBm and 58.80 % at typ, against 12.93 dBm and 58.71 % before the straps (`doc/layout.md`, Figures on the drawn core).

# Drain wiring of the drawn switch over its budget

## What failed

The first drawing of `pa_switch` gave 614 fF of wiring capacitance on the drain, and the final one 508 fF (337 fF to VSS, 149 fF to the gate bus, 22 fF to VB), from the extraction of the cell alone. The plan allowed about 350 fF of drain wiring on top of the switch's own drain capacitance, inside the 2.16 pF class-E shunt.

## Cause

About 20 fF of each of the 20 switch instances is the generator's own finger metal. The drain strips sit 0.55 um from the source strips and 0.28 um from the guard ring, so any drawing of these devices has it. The clamp adds about 50 fF, because its gate is the drain and lies under its own G and VB straps. The straps over the row add about 100 fF after the Metal3 to Metal5 band was narrowed and the drain vias limited to the middle 3 um of each finger.

## Fix

The shunt MIM takes the difference. It was 1.6 pF in two 23.05 um units and is now 1.2 pF in two 20 um units, retuned in the transient on the extracted core together with the series branch (see the review of the first cut, no zero-voltage switching).

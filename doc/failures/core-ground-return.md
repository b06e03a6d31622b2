# Ground return of the switch outside every run

## What failed

The first drawing of pa_core had one VSS pin, a 6 um Metal4 tab at the core's far left, and the switch row began 214 um from it, so the ground return of the switch and its shunt MIM was about 36 squares of Metal4. At the kit's typical 88 mOhm/sq and some 20 % more at 85 C that is 3.1 ohm or more, and the capacitance-only extraction hid it from every run. The drain bus was a 9.2 um TopMetal2 band along the 300 um row, about 0.6 ohm to its far end.

The pa bench at slow_hot on the extracted core of commit a3b486c (`GOOLARK_NETLIST=extracted tclsh scripts/bench.tcl pa slow_hot`), with `build/pex/goolark.sp` edited so that the core's VSS went through `RGNDLEG VSSC VSS 3.1`, gave:

| figure | without the 3.1 ohm | with it |
|---|---|---|
| Pout | 11.864 dBm | 9.357 dBm (limit 10 dBm) |
| drain efficiency | 54.45 % | 37.96 % (limit 35 %) |
| drain at the gate's rising mid-swing | 0.696 V | 1.097 V |
| drain at the end of the on-phase | | 0.637 V |

## Cause

The resistance sits in series with the switch's 2 ohm of on-resistance for the whole class-E current (94 mA peak at slow_hot), and the floorplan had placed the pins by convenience, not by the current loop.

## Fix

The core was redrawn around the loop (`doc/layout.md`). The switch is four columns by five rows, with its drain on TopMetal1 stripes fed from a TopMetal2 strip on the core's left edge (the D pin) and its sources on three VSS bars under TopMetal2 fingers that end on the core's bottom edge (the VSS pin). The shunt MIM sits under the D strip with its bottom plate on the VSS bars. From the drawn geometry at the kit's maximum sheet and via resistance and 85 C, the drain path is 38 mOhm and the ground path 77 mOhm from pin to farthest instance (sums in `layout/pa_switch.tcl`). Both are carried as resistors at the core's pins in `cells/goolark.sp` and `benches/core.sp`, at their 27 C values with the metals' temperature coefficient, so every run sees them.

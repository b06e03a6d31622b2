# Ground return of the bias outside every run

## What failed

In the core drawn at commit 643b87d, the ten reference copies of `pa_bias` reached the core's VSS through one 0.5 um Metal4 strap in the channel at the right edge, which ran 164 um down to the bus along the bottom edge. XMAIN's own ground went first through a 0.5 um strap to the first boost row, along that row's VSS rail and then down the same strap. From the drawn geometry, XMAIN's 1.2 mA met about 41 ohm on that way at the kit's typical sheet resistance (58 ohm at its maximum and 85 C), the right-edge strap alone 29 ohm. So XMAIN's ground sat some 50 mV (70 mV) above the switch's sources. In the wake window, with all ten copies on, the strap carried 12 mA and the copies' ground rose by about 0.35 V. VDDD reached XMAIN round both rows through two more 0.5 um straps, about 24 ohm. The extraction is capacitance only, so no run saw any of it.

VB is made by XMAIN against its own ground, so the park voltage at the switch's gate moves up by the whole offset. On the figures of that drawing (park margin 80.9 mV at slow_hot and 20.1 mV at fast_hot, wake bench on the extracted core) an offset of 50 mV would have left the fast_hot margin near -30 mV, with the switch above threshold while parked. This is an estimate from the geometry, not a run.

## Cause

The straps were drawn for connectivity only. The rails of the bias carry its DC current, and XMAIN's ground is the reference of the park voltage.

## Fix

The redraw for the bias schematic of commit a5008bb (`doc/layout.md`, section Bias ground and supply) ties XMAIN's VSS rail on TopMetal2 to the switch's two outer VSS fingers, which run straight down to the VSS pin. A Metal5 plate takes the VSS rails of both boost rows to that tie, and VDDD comes from the top edge to XMAIN and the first row on Metal4, Metal5 and TopMetal1. At the kit's maximum sheet and via resistance and 85 C, XMAIN's ground now sits 0.7 mV above the VSS pin at 1.2 mA, most of it along XMAIN's own rail, and its VDDD drops 3.6 mV. In the wake window the farthest boost copy's ground rises by about 25 mV. These figures are from the geometry, and no run carries them.

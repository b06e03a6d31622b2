# Soft stop ends with a step

## What failed

When BIAS_EN falls with the carrier running, the header turns off and VDRV decays, but the driver chain stops switching when VDRV is near 0.55 to 0.78 V. The gate swing then ends within one carrier period instead of fading out. The first version of the header also stayed on for 30 ns after BIAS_EN fell.

## Cause

As VDRV falls, the NAND input is still driven to the full VDDD by RFIN, so the NAND falls fast but rises slowly, and the low pulse at DRV shrinks to nothing. The header's gate was too large for its first hv pull-up.

## Fix

The header gate pull-up is an sg13_lv PMOS of 2 um, weak on purpose, so the header turns off over about 10 ns, and the VDRV MIM is 86 pF. The gate swing now fades over 5 to 7 ns before the chain stops. An hv NMOS on the header gate (XMND) pulls VDRV to ground once the chain has stalled. That still left the chain stalling with DRV high. The switch gate then sat near 1.05 V for about 5 ns while the choke charged, and when DRV finally sagged the drain rang to 3.31 V in the typical wake run and 3.45 V in the typical reset run (signoff run of the first cut). The carrier is now inverted once before the NAND (XMP0, XMN0). The stage that sees the full-swing RFIN is the one that stalls, and it stalls with its output low, so the chain ends with DRV low and the switch parked. The same typical wake run then peaked at 2.98 V, with Pout unchanged at 13.3 dBm. The carrier's phase is of no concern to the PA.

The predriver has since moved to its own rail, so that the chain never stalls and the gate swing fades with VDRV alone, because the stall still ended the drive too abruptly into a mismatched antenna (failure note "Stop into a mismatched antenna rings the drain with the switch on").

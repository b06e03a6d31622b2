* Goolark 900 MHz class-E PA, top level
.include pa_core.sp
.include pa_match.sp
.include inductor.sp
.include ../build/pa_seq/pa_seq.spice

.subckt goolark RFIN EN CLK RST_N RFOUT VDDPA VDDD VSS
XSEQ CLK EN RST_N BIAS_EN DRV_EN VDDD VSS pa_seq
XSUP VDDD BIAS_EN DRV_EN VDRV VPRE VSS pa_drvsup
XPRE RFIN DRV_EN DRVIN VPRE VSS pa_predrv
XCORE VDDD VDRV BIAS_EN DRVIN D G VB VSSC pa_core

* drawn drain and ground paths of the core, pin to farthest switch instance
* The kit has no metal resistor. The values are the drawn sums at the kit's
* maximum sheet and via resistance at 27 C (layout/pa_switch.tcl) with their
* temperature coefficient, so that a cold corner does not see the hot value,
* which would damp the drain's ringing and flatter its peak.
RWD D DPIN 0.0365 tc1=3.6e-3
RWS VSSC VSS 0.051 tc1=3.5e-3

* feed choke 68 nH with 0.3 ohm of DC resistance
XCHOKE VDDPA DPIN ind_q10 l=68n rdc=0.3
XTANK DPIN TK pa_tank
XMATCH TK RFOUT VSS pa_match

* estimated wire loads
XWD DPIN VSS cparasitic c=150f
XWTK TK VSS cparasitic c=50f
XWOUT RFOUT VSS cparasitic c=100f
XWVDRV VDRV VSS cparasitic c=50f
XWIN DRVIN VSS cparasitic c=20f
XWBIAS BIAS_EN VSS cparasitic c=10f
XWEN DRV_EN VSS cparasitic c=10f
.ends goolark

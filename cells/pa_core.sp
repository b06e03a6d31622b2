* Drawn core: last driver stage, gate bias and switch
.include pa_driver.sp
.include pa_bias.sp
.include pa_switch.sp

.subckt pa_core VDDD VDRV BIAS_EN DRVIN D G VB VSS
XDRV DRVIN DRV VDRV VSS pa_drvout
XBIAS VDDD BIAS_EN DRV G D VB VSS pa_bias
XSW D G VSS pa_switch

* estimated wire loads until the core is extracted
XWG G VSS cparasitic c=100f
XWDRV DRV VSS cparasitic c=50f
XWVB VB VSS cparasitic c=20f
.ends pa_core

* Drawn core: last driver stage, gate bias and switch
.include pa_driver.sp
.include pa_bias.sp
.include pa_switch.sp

.subckt pa_core VDDD VDRV BIAS_EN DRVIN D G VB VSS
XDRV DRVIN DRV G VDRV VSS pa_drvout
XBIAS VDDD BIAS_EN G VB VSS pa_bias
XSW D G VB VSS pa_switch
.ends pa_core

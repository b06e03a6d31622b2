Goolark density: the core's pin currents in a continuous burst into an antenna at VSWR 3:1
.include ../cells/pa_core.sp
.include ../cells/pa_match.sp
.include ../cells/inductor.sp
.param vdd=0.95 vddd=1.26
.param per={1/900e6}
.options method=gear reltol=1e-3

* the whole PA as in the top level, with the enables driven in place of the
* sequencer and a 0 V source at each of the core's D and VSS pins
XSUP vddd bias_en drv_en vdrv vpre 0 pa_drvsup
XPRE rfin drv_en drvin vpre 0 pa_predrv
XCORE vddd vdrv bias_en drvin d g vb vssc pa_core
VID dpin_core d 0
VIS vssc vss_core 0
RWD dpin_core dpin 0.0365 tc1=3.6e-3
RWS vss_core 0 0.051 tc1=3.5e-3
XCHOKE vddpa dpin ind_q10 l=68n rdc=0.3
XTANK dpin tk pa_tank
XMATCH tk rfout 0 pa_match

* wiring outside the core
XWD dpin 0 cparasitic c=150f
XWTK tk 0 cparasitic c=50f
XWOUT rfout 0 cparasitic c=100f
XWVDRV vdrv 0 cparasitic c=50f
XWIN drvin 0 cparasitic c=20f

* The switch's drain current is the pin current less what the shunt MIM and
* the drawn drain take (1.746 pF in the extraction, to VSS, G and VB). It
* still holds the switch's own junction and overlap currents, which do not
* pass its source lines, so it overstates their RMS.
BSW switch_probe 0 V = i(vid) - 1.746e-12*ddt(v(d))

VPA vddpa 0 {vdd}
VDD vddd 0 {vddd}

* carrier 80 ps 10-90 %, enables 200 ps, all through 50 ohm
VRF rfsrc 0 pulse(0 {vddd} 0 100p 100p {per/2-100p} {per})
RRF rfsrc rfin 50
VBE besrc 0 pwl(0 0 1n 0 1.25n {vddd})
RBE besrc bias_en 50
VDE desrc 0 pwl(0 0 19n 0 19.25n {vddd})
RDE desrc drv_en 50

* antenna at VSWR 3:1, as in the vswr bench
.param vswr=3 load_phase=0
.include antenna.inc

.control
set num_threads=1
save i(vid) i(vis) v(switch_probe)
tran 10p 110n 0 10p
.endc
.include measure_density.inc
.end

Goolark core: the drawn core in its class-E network, steady burst
.include ../cells/pa_core.sp
.include ../cells/pa_match.sp
.include ../cells/inductor.sp
.param vdd=0.9 vddd=1.2
.param per={1/900e6}
.options method=gear reltol=1e-3

* rail and predriver ahead of the core, feed, branch and match behind it
.subckt core_fixture rfin rfout vddpa vddd bias_en drv_en
XSUP vddd bias_en drv_en vdrv vpre 0 pa_drvsup
XPRE rfin drv_en drvin vpre 0 pa_predrv
XCORE vddd vdrv bias_en drvin d g vb vssc pa_core
XCHOKE vddpa dpin ind_q10 l=68n rdc=0.3
XTANK dpin tk pa_tank
XMATCH tk rfout 0 pa_match

* wiring as in the top level: the core's drawn drain and ground paths
* (plain resistors, the kit has none in metal), then the wiring outside
RWD d dpin 0.0365 tc1=3.6e-3
RWS vssc 0 0.051 tc1=3.5e-3
XWD dpin 0 cparasitic c=150f
XWTK tk 0 cparasitic c=50f
XWOUT rfout 0 cparasitic c=100f
XWVDRV vdrv 0 cparasitic c=50f
XWIN drvin 0 cparasitic c=20f
.ends core_fixture

VPA vddpa 0 {vdd}
VDD vddd 0 {vddd}

* carrier 80 ps 10-90 %, enables 200 ps, all through 50 ohm
VRF rfsrc 0 pulse(0 {vddd} 0 100p 100p {per/2-100p} {per})
RRF rfsrc rfin 50
VBE besrc 0 pwl(0 0 1n 0 1.25n {vddd})
RBE besrc bias_en 50
VDE desrc 0 pwl(0 0 19n 0 19.25n {vddd})
RDE desrc drv_en 50

XPA rfin rfout vddpa vddd bias_en drv_en core_fixture
RL rfout 0 50

.control
set num_threads=1
save v(rfout) v(rfin) v(vddpa) v(vddd) i(vpa) i(vdd) i(vrf) v(xpa.d) v(xpa.g)
tran 10p 105n 0 10p
.endc
.include measure_pa.inc
.end

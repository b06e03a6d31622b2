Goolark power: supply current of each block, steady burst or power-down
.include ../cells/pa_core.sp
.include ../cells/pa_match.sp
.include ../cells/inductor.sp
.include ../build/pa_seq/pa_seq.spice
.param vdd=0.9 vddd=1.2
.options method=gear reltol=1e-3

* burst=1: EN as in the pa bench, figures over the last 20 carrier periods.
* burst=0: EN low as in the pdown bench, figures over the last 83.33 ns of 193 ns.
* inner=1 splits the bias by its headers, which only the schematic core has.
.param burst=1 inner=1
.csparam burst={burst}
.csparam inner={inner}
.param per={1/900e6} tclk={1/48e6}
.param t_rst=30n en_delay=1n t_en={1n+2*tclk+en_delay}

* supplies and MCU-side sources, as in the other whole-PA benches
VPA vddpa 0 {vdd}
VDD vddd 0 {vddd}
VRF rfsrc 0 pulse(0 {vddd} 0 100p 100p {per/2-100p} {per})
RRF rfsrc rfin 50
VCLK clksrc 0 pulse(0 {vddd} 1n 250p 250p {tclk/2-250p} {tclk})
RCLK clksrc clk 50
VEN ensrc 0 pwl(0 0 {t_en} 0 {t_en+250p} {burst*vddd})
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd})
RRST rstsrc rst_n 50
RL rfout 0 50

* top level as in cells/goolark.sp, with a 0 V probe in each block's supply
VISEQ vddd vddd_seq 0
VISUP vddd vddd_sup 0
VICORE vddd vddd_core 0
VIPRE vpre vpre_pre 0
VIOUT vdrv vdrv_core 0
XSEQ clk en rst_n bias_en drv_en vddd_seq 0 pa_seq
XSUP vddd_sup bias_en drv_en vdrv vpre 0 pa_drvsup
XPRE rfin drv_en drvin vpre_pre 0 pa_predrv
XCORE vddd_core vdrv_core bias_en drvin d g vb vssc pa_core
RWD d dpin 0.0365 tc1=3.6e-3
RWS vssc 0 0.051 tc1=3.5e-3
XCHOKE vddpa dpin ind_q10 l=68n rdc=0.3
XTANK dpin tk pa_tank
XMATCH tk rfout 0 pa_match
XWD dpin 0 cparasitic c=150f
XWTK tk 0 cparasitic c=50f
XWOUT rfout 0 cparasitic c=100f
XWVDRV vdrv 0 cparasitic c=50f
XWIN drvin 0 cparasitic c=20f
XWBIAS bias_en 0 cparasitic c=10f
XWEN drv_en 0 cparasitic c=10f

.control
set num_threads=1
save v(vddpa) v(vddd) i(vpa) i(vdd) i(viseq) i(visup) i(vicore) i(vipre) i(viout)
if inner = 1
  save @n.xcore.xbias.xrail.nsg13_hv_pmos[ids] @n.xcore.xbias.xrailb.nsg13_hv_pmos[ids]
end
if burst = 1
  tran 10p 140n 0 10p
else
  tran 10p 193.3333n 0 10p
end
.endc
.include measure_power.inc
.end

Goolark pdown_clkstop: burst, then EN falls and CLK stops before the stop has run
.include ../cells/goolark.sp
.param vdd=0.95 vddd=1.26
.options method=gear reltol=1e-3

* supplies, carrier and port load as in stimulus.inc, but CLK gives only
* nine rising edges (0 to 8) and then stays low
.param per={1/900e6} tclk={1/48e6}
.param t_rst=30n en_delay=1n t_en={1n+2*tclk+en_delay}
VPA vddpa 0 {vdd}
VDD vddd 0 {vddd}
VRF rfsrc 0 pulse(0 {vddd} 0 100p 100p {per/2-100p} {per})
RRF rfsrc rfin 50
VCLK clksrc 0 pulse(0 {vddd} 1n 250p 250p {tclk/2-250p} {tclk} 9)
RCLK clksrc clk 50
XPA rfin en clk rst_n rfout vddpa vddd 0 goolark
RL rfout 0 50

* EN rises 1 ns after edge 2 and falls 1 ns after edge 8, the last, so the
* sequencer never sees a stop edge. The run ends settle after EN falls and
* the power-down window is its last 83.3 ns. At the slow corners the
* predriver rail's hold runs longer and its discharge ends later, so make pex
* gives them a longer settle.
.param settle=250n
.param t_off={1n+8*tclk+1n}
.csparam t_stop={t_off+settle}
VEN ensrc 0 pwl(0 0 {t_en} 0 {t_en+250p} {vddd} {t_off} {vddd} {t_off+250p} 0)
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd})
RRST rstsrc rst_n 50

.control
set num_threads=1
save i(vpa) i(vdd) v(xpa.d) v(xpa.g) v(xpa.vssc) v(en) v(xpa.vpre) v(rfout)
tran 10p $&t_stop 0 10p
.endc
.include measure_stress.inc
.include measure_pdown.inc
.include measure_clkstop.inc
.end

Goolark reset: RST_N asserted in the middle of a burst
.include ../cells/goolark.sp
.param vdd=0.95 vddd=1.26
.options method=gear reltol=1e-3

* supplies and MCU-side sources as in stimulus.inc, the 50 ohm port load
* replaced by the antenna, which is 50 ohm unless vswr is set
.param per={1/900e6} tclk={1/48e6}
.param t_rst=30n en_delay=1n t_en={1n+2*tclk+en_delay}
VPA vddpa 0 {vdd}
VDD vddd 0 {vddd}
VRF rfsrc 0 pulse(0 {vddd} 0 100p 100p {per/2-100p} {per})
RRF rfsrc rfin 50
VCLK clksrc 0 pulse(0 {vddd} 1n 250p 250p {tclk/2-250p} {tclk})
RCLK clksrc clk 50
XPA rfin en clk rst_n rfout vddpa vddd 0 goolark

.param vswr=1 load_phase=0
.include antenna.inc

* EN stays high. RST_N falls from 1 ns before clock edge 7 onwards, moved in
* eighths of a carrier period by reset_phase, and stays low. The default is
* the phase whose stop rang highest in the sweep of make pex (ff, -40 C).
.param reset_phase=2
.param t_reset={1n+7*tclk-1n+reset_phase*per/8}
VEN ensrc 0 pwl(0 0 {t_en} 0 {t_en+250p} {vddd})
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd} {t_reset} {vddd} {t_reset+250p} 0)
RRST rstsrc rst_n 50

.control
set num_threads=1
save v(xpa.d) v(xpa.g) v(xpa.vssc) v(rfout) v(rst_n)
tran 10p 200n 0 10p
.endc
.include measure_stress.inc
.include measure_reset.inc
.end

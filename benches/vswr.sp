Goolark vswr: burst and stop into an antenna at VSWR 3:1
.include ../cells/goolark.sp
.param vdd=0.95 vddd=1.26
.options method=gear reltol=1e-3

* supplies and MCU-side sources as in stimulus.inc, without its 50 ohm load
.param per={1/900e6} tclk={1/48e6}
.param t_rst=30n t_en={1n+2*tclk+1n}
VPA vddpa 0 {vdd}
VDD vddd 0 {vddd}
VRF rfsrc 0 pulse(0 {vddd} 0 100p 100p {per/2-100p} {per})
RRF rfsrc rfin 50
VCLK clksrc 0 pulse(0 {vddd} 1n 250p 250p {tclk/2-250p} {tclk})
RCLK clksrc clk 50
XPA rfin en clk rst_n rfout vddpa vddd 0 goolark

* antenna at VSWR 3:1: R in series with L or C, so that the port sees
* |gamma| = 0.5 at load_phase degrees at 900 MHz (0: 150 ohm, 180: 16.7 ohm).
* A C of 1 F stands for a short and an L of 1 fH for none.
.param load_phase=0
.param rad={load_phase*3.14159265358979/180}
.param gamma_re={0.5*cos(rad)} gamma_im={0.5*sin(rad)}
.param den={(1-gamma_re)*(1-gamma_re)+gamma_im*gamma_im}
.param r_ant={50*(1-gamma_re*gamma_re-gamma_im*gamma_im)/den}
.param x_ant={100*gamma_im/den} w0={2*3.14159265358979*900e6}
.param l_ant={x_ant > 0 ? x_ant/w0 : 1e-15} c_ant={x_ant < 0 ? -1/(w0*x_ant) : 1}
LANT rfout ant1 {l_ant}
CANT ant1 ant2 {c_ant}
RANT ant2 0 {r_ant}

* EN as in the wake bench: up 1 ns after clock edge 2, down 1 ns after
* clock edge 6 plus the stop phase in eighths of a carrier period
.param stop_phase=0
.param t_off={1n+6*tclk+1n+stop_phase*per/8}
VEN ensrc 0 pwl(0 0 {t_en} 0 {t_en+250p} {vddd} {t_off} {vddd} {t_off+250p} 0)
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd})
RRST rstsrc rst_n 50

.control
set num_threads=1
save v(en) v(xpa.d) v(xpa.g) v(xpa.vssc)
tran 10p 180n 0 10p
.endc
.include measure_stress.inc
.include measure_vswr.inc
.end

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

.param vswr=3 load_phase=0
.include antenna.inc

* EN as in the wake bench: up 1 ns after clock edge 2, down 1 ns after
* clock edge 6 plus the stop phase in eighths of a carrier period
.param stop_phase=0
.param t_off={1n+6*tclk+1n+stop_phase*per/8}
VEN ensrc 0 pwl(0 0 {t_en} 0 {t_en+250p} {vddd} {t_off} {vddd} {t_off+250p} 0)
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd})
RRST rstsrc rst_n 50

* threshold copy of the switch, as in the wake bench
XVT1 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT2 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT3 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT4 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT5 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT6 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT7 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT8 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT9 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT10 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT11 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT12 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT13 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT14 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT15 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT16 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT17 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT18 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT19 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
XVT20 vtd vtg 0 0 sg13_hv_nmos w=150u l=0.45u ng=15
VVTD vtd 0 {vdd}
VVTG vtg 0 pwl(0 0.3 180n 1.0)

.control
set num_threads=1
save v(en) v(xpa.d) v(xpa.g) v(xpa.vssc) v(vtg) i(vvtd)
tran 10p 180n 0 10p
.endc
.include measure_stress.inc
.include measure_vswr.inc
.end

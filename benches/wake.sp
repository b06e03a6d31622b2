Goolark wake: EN up, steady burst, EN down with the soft stop
.include ../cells/goolark.sp
.include stimulus.inc
.param vdd=0.9 vddd=1.2
.options method=gear reltol=1e-3

* EN falls 1 ns after clock edge 6 plus a stop phase in eighths of a carrier
* period. The stop-phase sweep of make pex moves stop_phase from 0 to 7, and
* the default is the phase whose stop rang highest there (ff, -40 C).
.param stop_phase=2
.param t_off={1n+6*tclk+1n+stop_phase*per/8}
VEN ensrc 0 pwl(0 0 {t_en} 0 {t_en+250p} {vddd} {t_off} {vddd} {t_off+250p} 0)
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd})
RRST rstsrc rst_n 50

* threshold copy of the switch, gate ramped over the run. It repeats the
* switch's 20 instances, so that its mismatch averages as the switch's does.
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
save v(rfout) v(en) i(vpa) v(xpa.d) v(xpa.g) v(xpa.vssc) v(xpa.vb) v(xpa.drv_en) v(vtg) i(vvtd)
tran 10p 180n 0 10p
.endc
.include measure_wake.inc
.include measure_park.inc
.end

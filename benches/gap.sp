Goolark gap: EN low mid-burst for a whole number of clock periods, then back
.include ../cells/goolark.sp
.include stimulus.inc
.param vdd=0.9 vddd=1.2
.options method=gear reltol=1e-3

* EN rises 1 ns after clock edge 2 and falls 1 ns after edge 6. It comes back
* gap_periods clock periods later, again 1 ns after an edge, so that the gap
* holds gap_periods rising edges, and stays high for 120 ns.
.param gap_periods=1
.param t_gap={1n+6*tclk+1n}
.param t_back={t_gap+gap_periods*tclk}
.csparam t_gap_stop={t_back+120n}
VEN ensrc 0 pwl(0 0 {t_en} 0 {t_en+250p} {vddd} {t_gap} {vddd} {t_gap+250p} 0 {t_back} 0 {t_back+250p} {vddd})
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd})
RRST rstsrc rst_n 50

.control
set num_threads=1
save v(rfout) v(en) v(xpa.d) v(xpa.g) v(xpa.vssc)
tran 10p $&t_gap_stop 0 10p
.endc
.include measure_gap.inc
.include measure_stress.inc
.end

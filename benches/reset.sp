Goolark reset: RST_N asserted in the middle of a burst
.include ../cells/goolark.sp
.include stimulus.inc
.param vdd=0.95 vddd=1.26
.options method=gear reltol=1e-3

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

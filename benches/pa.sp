Goolark pa: steady burst at one corner
.include ../cells/goolark.sp
.include stimulus.inc
.param vdd=0.9 vddd=1.2
.options method=gear reltol=1e-3

* reset over two clock edges, EN 1 ns after the third edge, drive from the fourth
VEN ensrc 0 pwl(0 0 {t_en} 0 {t_en+250p} {vddd})
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd})
RRST rstsrc rst_n 50

.control
set num_threads=1
save v(rfout) v(rfin) v(vddpa) v(vddd) i(vpa) i(vdd) i(vrf) v(xpa.d) v(xpa.g)
tran 10p 140n 0 10p
.endc
.include measure_pa.inc
.end

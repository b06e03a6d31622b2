Goolark ports: input charge of each logic and carrier input, supply current by state
.include ../cells/goolark.sp
.include stimulus.inc
.param vdd=0.9 vddd=1.2
.options method=gear reltol=1e-3

VEN ensrc 0 pwl(0 0 {t_en} 0 {t_en+250p} {vddd})
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd})
RRST rstsrc rst_n 50

.control
set num_threads=1
save v(rfin) v(en) v(clk) v(rst_n) v(xpa.drv_en) i(vrf) i(ven) i(vclk) i(vrst) i(vpa) i(vdd)
tran 10p 140n 0 10p
.endc
.include measure_ports.inc
.end

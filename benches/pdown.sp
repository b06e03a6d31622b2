Goolark pdown: EN low, clock and carrier running
.include ../cells/goolark.sp
.include stimulus.inc
.param vdd=0.95 vddd=1.26
.options method=gear reltol=1e-3

VEN ensrc 0 0
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd})
RRST rstsrc rst_n 50

.control
set num_threads=1
save i(vpa) i(vdd)
* 10 ps step: within 0.2 % of a 5 ps run at fast_hot (doc/cpu_times.md). The run
* is 193 ns so that its window starts after the predriver's rail has discharged.
tran 10p 193.3333n 0 10p
.endc
.include measure_pdown.inc
.end

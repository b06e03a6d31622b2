Burst with no output port
* As the known-answer case, but RFOUT is missing, so no burst power can be read.

.subckt standin
VPRE vpre 0 pwl(0 0 11n 0 13n 1.2 40n 1.2 41n 0.9 42n 1.2 90n 1.2 91n 0.9 92n 1.2 159n 1.2 161n 0)
RPRE vpre 0 1k
.ends standin

XPA standin
VEN en 0 pwl(0 0 9n 0 11n 1.26 99n 1.26 101n 0)

.control
set num_threads=1
tran 10p 300n 0 10p
.endc
.include ../../benches/measure_clkstop.inc
.end

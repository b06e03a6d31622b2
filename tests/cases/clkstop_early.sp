Predriver rail that falls before EN
* The rail falls at 60 ns and EN at 100 ns, so no stop after EN was seen.

.subckt standin
VPRE vpre 0 pwl(0 0 11n 0 13n 1.2 59n 1.2 61n 0)
RPRE vpre 0 1k
.ends standin

XPA standin
VEN en 0 pwl(0 0 9n 0 11n 1.26 99n 1.26 101n 0)
BOUT rfout 0 v = sin(2*pi*900e6*time)
RL rfout 0 50

.control
set num_threads=1
tran 100p 300n 0 100p
.endc
.include ../../benches/measure_clkstop.inc
.end

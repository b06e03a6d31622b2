Predriver rail that stays up after EN falls
* The rail never falls, as with the rail's enable held by DRV_EN alone.

.subckt standin
VPRE vpre 0 pwl(0 0 11n 0 13n 1.2)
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

Garbled input: no gate net
* The stand-in has a drain but no gate, so the drain-to-gate and
* gate-to-source peaks cannot be measured and the run must stop.

.subckt standin
VD d 0 pwl(0 1 10n 1 11n 2.5 12n 1)
RD d 0 1k
.ends standin

XPA standin

.control
set num_threads=1
tran 10p 30n 0 10p
.endc
.include ../../benches/measure_stress.inc
.end

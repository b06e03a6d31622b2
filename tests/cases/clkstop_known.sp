Known-answer case for the predriver rail's fall after EN
* EN rises at 10 ns and falls at 100 ns. The rail rises at 12 ns, dips
* twice to 0.9 V in the burst, which must not count, and falls through
* half its peak at 160 ns. The answer is 60 ns. RFOUT carries 1 V at
* 900 MHz before EN falls and 0.5 V after, so the burst is 10 dBm.

.subckt standin
VPRE vpre 0 pwl(0 0 11n 0 13n 1.2 40n 1.2 41n 0.9 42n 1.2 90n 1.2 91n 0.9 92n 1.2 159n 1.2 161n 0)
RPRE vpre 0 1k
.ends standin

XPA standin
VEN en 0 pwl(0 0 9n 0 11n 1.26 99n 1.26 101n 0)
BOUT rfout 0 v = sin(2*pi*900e6*time) * (time < 100n ? 1 : 0.5)
RL rfout 0 50

.control
set num_threads=1
tran 10p 300n 0 10p
.endc
.include ../../benches/measure_clkstop.inc
.end

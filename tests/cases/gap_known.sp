Known-answer case for the return from an EN gap
* EN rises at 10 ns, falls at 60 ns and crosses mid-level rising again at
* 80.1 ns. The 1 V carrier stops at 62 ns and starts again at 110.1 ns, exactly
* 27 periods after EN's return, so period 26 is the last one out of band and
* the return time is 28 periods, 31.11 ns. The settled output is 10 mW, 10 dBm.
* The drain peaks at 2.5 V at 30 ns and 2.9 V at 120 ns, with the gate at 0.5 V
* over a core ground of 0.1 V.

.subckt standin en rfout
VAMP amp 0 pwl(0 1 62.0000n 1 62.0010n 0 110.1000n 0 110.1010n 1)
BOUT rfout 0 v=v(amp)*sin(2*3.14159265358979*900e6*(time-110.1n))
VD d 0 pwl(0 1 29n 1 30n 2.5 31n 1 119n 1 120n 2.9 121n 1)
VG g 0 0.5
VSC vssc 0 0.1
RD d 0 1k
RG g 0 1k
REN en 0 1meg
.ends standin

XPA en rfout standin
VEN ensrc 0 pwl(0 0 10n 0 10.2n 1.2 60n 1.2 60.2n 0 80n 0 80.2n 1.2)
REN ensrc en 50
RL rfout 0 50

.control
set num_threads=1
tran 2p 150n 0 2p
.endc
.include ../../benches/measure_gap.inc
.include ../../benches/measure_stress.inc
.end

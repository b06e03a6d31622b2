Known-answer case for the wake-up time: carrier steps on 40 ns after EN
* EN crosses mid-level at 10.1 ns and the 1 V carrier starts at 50 ns,
* 35.91 periods later, so period 35 is the last one out of band and the
* wake-up time is 37 periods, 41.11 ns. The drain peaks at 3.3 V at 50 ns
* and 3.0 V at 80 ns, and the gate at 1.6 V at 60 ns and 1.2 V at 90 ns,
* the other order from the 20 ns case. The core's VSS sits at 0.1 V.

.subckt standin en rfout vddpa
VAMP amp 0 pwl(0 0 50n 0 50.001n 1)
BOUT rfout 0 v=v(amp)*sin(2*3.14159265358979*900e6*(time-50n))
VB vb 0 0.6
VG g 0 pwl(0 0.5 59n 0.5 60n 1.6 61n 0.5 89n 0.5 90n 1.2 91n 0.5)
VD d 0 pwl(0 1 49n 1 50n 3.3 51n 1 79n 1 80n 3.0 81n 1)
IPA vddpa 0 pwl(0 2m 40n 2m 40.1n 0)
RVB vb 0 1k
RG g 0 1k
VSC vssc 0 0.1
RD d 0 1k
REN en 0 1meg
.ends standin

XPA en rfout vddpa standin
VPA vddpa 0 0.9
VEN ensrc 0 pwl(0 0 10n 0 10.2n 1.2 110n 1.2 110.2n 0)
REN ensrc en 50
RL rfout 0 50

.control
set num_threads=1
tran 2p 130n 0 2p
.endc
.include ../../benches/measure_wake.inc
.end

Garbled input: EN never rises
* With EN held low the edge search finds nothing, so the measurement must
* stop with an error rather than report a wake-up time.

.subckt standin en rfout vddpa
VAMP amp 0 pwl(0 0 30n 0 30.001n 1)
BOUT rfout 0 v=v(amp)*sin(2*3.14159265358979*900e6*(time-30n))
VB vb 0 0.6
VG g 0 0.5
VD d 0 pwl(0 1 49n 1 50n 3.0 51n 1 79n 1 80n 3.3 81n 1)
IPA vddpa 0 pwl(0 2m 40n 2m 40.1n 0)
RVB vb 0 1k
RG g 0 1k
VSC vssc 0 0
RD d 0 1k
REN en 0 1meg
.ends standin

XPA en rfout vddpa standin
VPA vddpa 0 0.9
VEN ensrc 0 0
REN ensrc en 50
RL rfout 0 50

.control
set num_threads=1
tran 2p 130n 0 2p
.endc
.include ../../benches/measure_wake.inc
.end

Dead wake-up: the carrier is already on before EN
* The 1 V carrier runs from the start, so every period after EN is in band.
* No wake-up time may be printed: a PA that is stuck on, or stuck at a
* steady leak, must not pass the wake-up row.

.subckt standin en rfout vddpa
VAMP amp 0 1
BOUT rfout 0 v=v(amp)*sin(2*3.14159265358979*900e6*time)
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
VEN ensrc 0 pwl(0 0 10n 0 10.2n 1.2 110n 1.2 110.2n 0)
REN ensrc en 50
RL rfout 0 50

.control
set num_threads=1
tran 2p 130n 0 2p
.endc
.include ../../benches/measure_wake.inc
.end

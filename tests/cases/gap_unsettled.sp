A PA still moving at the end of the run gives no return time
* As gap_known, but the carrier drops to 0.5 V 4 periods before the end of the
* run, so the last 10 whole periods are not within 1 dB of their mean.

.subckt standin en rfout
VAMP amp 0 pwl(0 1 62.0000n 1 62.0010n 0 110.1000n 0 110.1010n 1 145.5556n 1 145.5566n 0.5)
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

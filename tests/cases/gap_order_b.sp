Return from an EN gap with two excursions after the return, the overshoot first
* As gap_order_a with the excursions swapped: 1.3 V over period 32, 0.6 V over
* periods 40 to 42. The return time is again 44 periods, 48.89 ns.

.subckt standin en rfout
VAMP amp 0 pwl(0 1 62.0000n 1 62.0010n 0 110.1000n 0 110.1010n 1 115.6556n 1 115.6566n 1.3 116.7667n 1.3 116.7677n 1 124.5444n 1 124.5454n 0.6 127.8778n 0.6 127.8788n 1)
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
tran 2p 160n 0 2p
.endc
.include ../../benches/measure_gap.inc
.include ../../benches/measure_stress.inc
.end
